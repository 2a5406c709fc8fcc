* ============================================================================
* code_in.sp  Boost code receiver, CMOS level to vdd rails
* ============================================================================

.subckt code_in b0 b1 b2 t0 t1 t2 c0 c1 c2 vnb vdd vss

* ---- bias and threshold ----------------------------------------------------
XMref   pbias vnb   vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit, about 11 uA
XMpbias pbias pbias vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ unit diode
XMvref  vref  pbias vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit into Rref
XRref vref vss vss      rppd  w=0.5u l=96u  $ 49 kOhm, vref near 0.55 V
XCref vref vss cap_cmim w=12u l=12u         $ 0.2 pF against kickback

* ---- bit slices ------------------------------------------------------------
Xbit0 b0 t0 c0 vref pbias vdd vss code_in_bit
Xbit1 b1 t1 c1 vref pbias vdd vss code_in_bit
Xbit2 b2 t2 c2 vref pbias vdd vss code_in_bit
.ends code_in

.subckt code_in_bit b t c vref pbias vdd vss

* ---- comparator ------------------------------------------------------------
* The pin reaches only the gate of Min, a thick-oxide PMOS, so it may sit
* at vdd. Mload carries half the tail, so the slice trips when b = vref.
XMtail  tail   pbias  vdd  vdd  sg13_hv_pmos w=2u l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit
XMin    mirror b      tail tail sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small gate on the pin
XMinref vss    vref   tail tail sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ matches Min
XMdiode mirror mirror vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, fast mirror
XMout   level  mirror vss  vss  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ matches Mdiode
XMload  level  pbias  vdd  vdd  sg13_hv_pmos w=1u l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about half a unit

* ---- level restore ---------------------------------------------------------
XMi1p b_inv level vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ light load on level
XMi1n b_inv level vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light load on level
XMi2p b_buf b_inv vdd vdd sg13_hv_pmos w=4u   l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives the c chain
XMi2n b_buf b_inv vss vss sg13_hv_nmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives the c chain

* ---- output drivers --------------------------------------------------------
* Each steering gate rises in about 8 ns and falls in about 30 ns, so the two
* switches of a segment overlap through every change and its tail never opens.
XMt1p t_drv1 b_inv  vdd vdd sg13_hv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ taper by three
XMt1n t_drv1 b_inv  vss vss sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ taper by three
XMt2p t_drv2 t_drv1 vdd vdd sg13_hv_pmos w=6u  l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ taper by three
XMt2n t_drv2 t_drv1 vss vss sg13_hv_nmos w=3u  l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ taper by three
XMt3p t      t_drv2 vdd vdd sg13_hv_pmos w=0.5u l=1u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ rise over about 8 ns
XMt3n t      t_drv2 vss vss sg13_hv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u  pd=0.98u   $ fall over about 30 ns
XMc1p c_drv1 b_buf  vdd vdd sg13_hv_pmos w=2u  l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ taper by three
XMc1n c_drv1 b_buf  vss vss sg13_hv_nmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ taper by three
XMc2p c_drv2 c_drv1 vdd vdd sg13_hv_pmos w=6u  l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ taper by three
XMc2n c_drv2 c_drv1 vss vss sg13_hv_nmos w=3u  l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u   $ taper by three
XMc3p c      c_drv2 vdd vdd sg13_hv_pmos w=0.5u l=1u   ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ rise over about 8 ns
XMc3n c      c_drv2 vss vss sg13_hv_nmos w=0.15u l=4u ng=1 as=0.05p ad=0.05p ps=0.98u  pd=0.98u   $ fall over about 30 ns
.ends code_in_bit
