*==============================================================================
* unit_pair.sp  degenerated npn13G2 replica pair
*==============================================================================
* One gm unit, gm_u = 1/(R + re) with Ie = Iu/2 = itune. At the typical trim
* (itune 45 uA) re = 0.57 kOhm, u = R/re = 1.6 and gm_u = 0.68 mS. Every OTA
* ratio is a count of these units.

.subckt unit_pair ip in cp cn vtn vss
* pair
xq1   cp ip e1 vss  npn13G2 Nx=1 selft=0                 $ smallest emitter, Ie 50 uA keeps ft high
xq2   cn in e2 vss  npn13G2 Nx=1 selft=0

* degeneration
xr1   e1 tail vss   rppd w=1u l=3.27u       $ R = 0.91 kOhm, lowest TC poly
xr2   e2 tail vss   rppd w=1u l=3.27u

* tail
xmt   tail vtn vss vss  sg13_hv_nmos w=40u l=1u ng=8
+     as=9.1p ad=7.6p ps=53.64u pd=43.04u   $ Iu = 2*itune, saturated down to 0.3 V VDS
.ends unit_pair
