*==============================================================================
* unit_lsb.sp  boost DAC segment, signal pair and null pair
*==============================================================================
* Half tail (Iu/2) with R_b = 6.3 R, 0.60 input units by count. Its gm over one
* unit_input moves by 2 % for u from 0.8 to 3.2 (fast_cold to slow_hot), so K/A
* tracks process, temperature and itune.

.subckt unit_lsb ip in cp cn t c vcm vtn vss
* signal pair
xq1   cp ip e1 vss  npn13G2 Nx=1 selft=0
xq2   cn in e2 vss  npn13G2 Nx=1 selft=0
xr1   e1 ts vss     rppd w=1u l=22.0u      $ 5.7 kOhm = 6.3 R, set at tt for K/A = 3.3 at f0
xr2   e2 ts vss     rppd w=1u l=22.0u

* null pair
xq3   cp vcm e3 vss npn13G2 Nx=1 selft=0                 $ same current into VO in both states
xq4   cn vcm e4 vss npn13G2 Nx=1 selft=0
xr3   e3 tn vss     rppd w=1u l=22.0u
xr4   e4 tn vss     rppd w=1u l=22.0u

* steering
xms   ts t tail vss  sg13_hv_nmos w=10u l=0.5u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 0.1 V drop at 122 uA, gate at vdd
xmn   tn c tail vss  sg13_hv_nmos w=10u l=0.5u ng=2
+     as=3.4p ad=1.9p ps=21.36u pd=10.76u

* tail
xmt   tail vtn vss vss  sg13_hv_nmos w=20u l=1u ng=4
+     as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ Iu/2, half of the unit tail
.ends unit_lsb
