*==============================================================================
* unit_half.sp  half gm unit, Iu/2 with 2R
*==============================================================================
* Same u as unit_pair, so its gm is exactly half a unit at every corner.

.subckt unit_half ip in cp cn vtn vss
* pair
xq1   cp ip e1 vss  npn13G2 Nx=1 selft=0
xq2   cn in e2 vss  npn13G2 Nx=1 selft=0

* degeneration
xr1a  e1 m1 vss     rppd w=1u l=3.27u       $ 2R at half current keeps R*Ie
xr1b  m1 tail vss   rppd w=1u l=3.27u
xr2a  e2 m2 vss     rppd w=1u l=3.27u
xr2b  m2 tail vss   rppd w=1u l=3.27u

* tail
xmt   tail vtn vss vss  sg13_hv_nmos w=20u l=1u ng=4
+     as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ Iu/2
.ends unit_half
