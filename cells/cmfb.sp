*==============================================================================
* cmfb.sp  differential-pair common-mode feedback
*==============================================================================
* Each node side is compared with vcm by its own degenerated pair. The vcm-side
* collectors feed the diode on ctl, which the controlled PMOS loads mirror, so a
* rising common mode lowers the load current.

.subckt cmfb sp sn vcm ctl vcas vtn vdd vss
* sense pairs
xq1   xc  sp  e1 vss  npn13G2 Nx=1 selft=0
xq2   cc  vcm e2 vss  npn13G2 Nx=1 selft=0
xq3   xc  sn  e3 vss  npn13G2 Nx=1 selft=0
xq4   cc  vcm e4 vss  npn13G2 Nx=1 selft=0
xr1   e1 t1 vss  rppd w=1u l=11.4u          $ 3 kOhm sets loop gain and range
xr2   e2 t1 vss  rppd w=1u l=11.4u
xr3   e3 t2 vss  rppd w=1u l=11.4u
xr4   e4 t2 vss  rppd w=1u l=11.4u
xmt1  t1 vtn vss vss  sg13_hv_nmos w=20u l=1u ng=4
+     as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ Iu/2, tracks the node currents
xmt2  t2 vtn vss vss  sg13_hv_nmos w=20u l=1u ng=4
+     as=5.3p ad=3.8p ps=32.12u pd=21.52u

* collector cascodes
* The diodes sit near vdd, and at 2.75 V the sense collectors would see 1.6 V
* of VCE. The cascodes hold them 0.6 V above vcm less one VGS.
xmcx  x  vcas xc vss  sg13_hv_nmos w=40u l=0.5u ng=8
+     as=9.1p ad=7.6p ps=53.64u pd=43.04u   $ wide, VGS near VT at 200 uA
xmcc  ctl vcas cc vss  sg13_hv_nmos w=40u l=0.5u ng=8
+     as=9.1p ad=7.6p ps=53.64u pd=43.04u

* diodes
xmd   ctl ctl vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u     $ 5 load units at Iu/2
xmx   x x vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u     $ balances the ctl side
.ends cmfb
