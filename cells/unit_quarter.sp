*==============================================================================
* unit_quarter.sp  quarter gm unit, Iu/4 with 4R
*==============================================================================
* Same u as unit_pair, so its gm is exactly a quarter unit at every corner.

.subckt unit_quarter ip in cp cn vtn vss
* pair
xq1   cp ip e1 vss  npn13G2 Nx=1 selft=0
xq2   cn in e2 vss  npn13G2 Nx=1 selft=0

* degeneration
xr1a  e1 m1 vss     rppd w=1u l=3.27u       $ 4R at quarter current keeps R*Ie
xr1b  m1 n1 vss     rppd w=1u l=3.27u
xr1c  n1 o1 vss     rppd w=1u l=3.27u
xr1d  o1 tail vss   rppd w=1u l=3.27u
xr2a  e2 m2 vss     rppd w=1u l=3.27u
xr2b  m2 n2 vss     rppd w=1u l=3.27u
xr2c  n2 o2 vss     rppd w=1u l=3.27u
xr2d  o2 tail vss   rppd w=1u l=3.27u

* tail
xmt   tail vtn vss vss  sg13_hv_nmos w=10u l=1u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ Iu/4
.ends unit_quarter
