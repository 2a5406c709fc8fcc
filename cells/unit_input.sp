*==============================================================================
* unit_input.sp  input-type pair, four times the unit degeneration
*==============================================================================
* gm = 1/(4R + re), 0.36 gm_u at u = 1.5; the DC gain A is a count of these.
* The full-scale input reaches it undivided, so it takes four times the linear
* range of a unit pair; 4R at Iu is the most that fits the tail at slow_hot.

.subckt unit_input ip in cp cn vtn vss
* pair
xq1   cp ip e1 vss  npn13G2 Nx=1 selft=0    $ same device as unit_pair
xq2   cn in e2 vss  npn13G2 Nx=1 selft=0

* degeneration
xr1a  e1 m1 vss     rppd w=1u l=3.27u       $ 4R as four unit resistors, ratio by count
xr1b  m1 n1 vss     rppd w=1u l=3.27u
xr1c  n1 o1 vss     rppd w=1u l=3.27u
xr1d  o1 tail vss   rppd w=1u l=3.27u
xr2a  e2 m2 vss     rppd w=1u l=3.27u
xr2b  m2 n2 vss     rppd w=1u l=3.27u
xr2c  n2 o2 vss     rppd w=1u l=3.27u
xr2d  o2 tail vss   rppd w=1u l=3.27u

* tail
xmt   tail vtn vss vss  sg13_hv_nmos w=40u l=1u ng=8
+     as=9.1p ad=7.6p ps=53.64u pd=43.04u   $ Iu, same unit as unit_pair
.ends unit_input
