*******************************************************************************
* bias.sp  Tuned bias lines, common-mode reference and hold
*******************************************************************************

.subckt bias itune iref vtn vpb vcm vnb hold vdd vss

*------------------------------------------------------------------------------
* Tail reference
*------------------------------------------------------------------------------
xrtune  itune         vtn           vss                         rppd         w=2u    l=2u                                            ; pin isolation
xmtref  refdrain      vtn           vss           vss           sg13_hv_nmos w=20u   l=1u    ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; half tail unit
xmtcas  vtn           cascode       refdrain      vss           sg13_hv_nmos w=20u   l=0.5u  ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; low Vdsat cascode

* drain regulation
xmshd   vss           refdrain      shiftdrain    shiftdrain    sg13_hv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; level shift
xmshr   vss           drainref      shiftref      shiftref      sg13_hv_pmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; level shift
xmshdi  shiftdrain    shiftbias     vdd           vdd           sg13_hv_pmos w=4u    l=2u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; 10 uA
xmshri  shiftref      shiftbias     vdd           vdd           sg13_hv_pmos w=4u    l=2u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; 10 uA
xmshb   shiftbias     shiftbias     vdd           vdd           sg13_hv_pmos w=4u    l=2u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; shift bias
xmshbn  shiftbias     vnb           vss           vss           sg13_hv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; iref/5
xmpaird cascode       shiftdrain    pairtail      vss           sg13_hv_nmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; input pair
xmpairr pairmirror    shiftref      pairtail      vss           sg13_hv_nmos w=4u    l=1u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; input pair
xmloadd cascode       pairmirror    vdd           vdd           sg13_hv_pmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; mirror load
xmloadr pairmirror    pairmirror    vdd           vdd           sg13_hv_pmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; mirror load
xmtail  pairtail      vnb           vss           vss           sg13_hv_nmos w=5u    l=1u    ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u  ; iref/2
xccas   cascode       vss                                       cap_cmim     w=10u   l=10u                                           ; dominant pole

*------------------------------------------------------------------------------
* PMOS load reference
*------------------------------------------------------------------------------
xmsink  sinkdrain     vtn           vss           vss           sg13_hv_nmos w=20u   l=1u    ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; itune copy
xmsinkc vpb           cascode       sinkdrain     vss           sg13_hv_nmos w=20u   l=0.5u  ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; as tail cascode
xmload1 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload2 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload3 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload4 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload5 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xcvpb   vpb           vdd                                       cap_cmim     w=60u   l=60u                                           ; ties vpb to vdd

*------------------------------------------------------------------------------
* Fixed-current reference
*------------------------------------------------------------------------------
xrref   iref          vnb           vss                         rppd         w=2u    l=2u                                            ; pin isolation
xrfixed vnb           fixeddrain    vss                         rppd         w=1u    l=19u                                           ; VDS near 0.65 V
xmfixed fixeddrain    vnb           vss           vss           sg13_hv_nmos w=10u   l=1u    ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; fixed unit

*------------------------------------------------------------------------------
* Common-mode reference
*------------------------------------------------------------------------------
* Self-heating is off in the core: each device dissipates about 10 uW, and the
* thermal node stalls the operating point at the cold corners.
xq1     unitcollector corebase      coreemitter   vss           npn13G2      Nx=1 selft=0                                          ; unit emitter
xq2     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq3     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq4     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq5     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq6     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq7     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq8     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xq9     widecollector corebase      wideemitter   vss           npn13G2      Nx=1 selft=0                                          ; one of eight
xrptat  wideemitter   coreemitter   vss                         rppd         w=1u    l=21u                                           ; 10 uA from dVBE
xrsum   coreemitter   vss           vss                         rppd         w=1u    l=59u                                           ; PTAT weight

* The cascode gate sits 0.37 V above vcm and falls with it, so the core
* collectors stay low while vdd ramps and the core carries no current.
xmcasu  unitmirror    collectorgate unitcollector vss           sg13_hv_nmos w=10u   l=0.5u  ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; limits VCE
xmcasw  widemirror    collectorgate widecollector vss           sg13_hv_nmos w=10u   l=0.5u  ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; limits VCE
xmcasb  collectorgate unitmirror    vdd           vdd           sg13_hv_pmos w=16u   l=2u    ng=2  as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u  ; core copy
xrcasb  collectorgate vcm           vss                         rppd         w=0.5u  l=71u                                           ; 0.37 V shift
xmcoreu unitmirror    unitmirror    vdd           vdd           sg13_hv_pmos w=16u   l=2u    ng=2  as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u  ; VSG under 1 V
xmcorew widemirror    widemirror    vdd           vdd           sg13_hv_pmos w=16u   l=2u    ng=2  as=5.44p   ad=3.04p   ps=33.36u  pd=16.76u  ; VSG under 1 V

* balance current
xmerru  shuntgate     unitmirror    vdd           vdd           sg13_hv_pmos w=8u    l=2u    ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  ; half of xq1
xmerrw  balancemirror widemirror    vdd           vdd           sg13_hv_pmos w=8u    l=2u    ng=1  as=2.72p   ad=2.72p   ps=16.68u  pd=16.68u  ; half of xq2-9
xmerrd  balancemirror balancemirror vss           vss           sg13_hv_nmos w=4u    l=2u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; mirror
xmerrm  shuntgate     balancemirror vss           vss           sg13_hv_nmos w=4u    l=2u    ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; mirror
xrzero  shuntgate     shuntzero     vss                         rppd         w=1u    l=20u                                           ; cancels the zero
xccomp  shuntzero     vcm                                       cap_cmim     w=26u   l=26u                                           ; Miller, 1 pF

* shunt output
xmsrcb  sourcebias    sourcebias    vdd           vdd           sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u  ; source bias
xrsrcb  sourcebias    vss           vss                         rppd         w=0.5u  l=130u                                          ; about 20 uA
xmsrc   vcm           sourcebias    vdd           vdd           sg13_hv_pmos w=24u   l=2u    ng=4  as=6.36p   ad=4.56p   ps=38.12u  pd=25.52u  ; four times bias
xmshunt vcm           shuntgate     vss           vss           sg13_hv_nmos w=10u   l=1u    ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; sinks the excess
xrtop   vcm           corebase      vss                         rppd         w=1u    l=44.9u                                         ; sets 1.45 V
xrmid   corebase      drainref      vss                         rppd         w=1u    l=73.5u                                         ; drain reference
xrbot   drainref      vss           vss                         rppd         w=1u    l=38.5u                                         ; drain reference
xcvcm   vcm           vss                                       cap_cmim     w=50u   l=50u                                           ; output decoupling

* start-up
xmstpu  startgate     vss           vdd           vdd           sg13_hv_pmos w=0.5u  l=20u   ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; weak pull-up
xmstin  startgate     vcm           vss           vss           sg13_hv_nmos w=2u    l=1u    ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; trips near 0.7 V
xmstart shuntgate     startgate     vss           vss           sg13_hv_nmos w=1u    l=1u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; shunt off

*------------------------------------------------------------------------------
* Hold
*------------------------------------------------------------------------------
xmtunep tunesense     unitmirror    vdd           vdd           sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u  ; 3/8 core current
xmtunew tunesense     vss           vdd           vdd           sg13_hv_pmos w=0.5u  l=40u   ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; before core starts
xmtunen tunesense     vtn           vss           vss           sg13_hv_nmos w=10u   l=1u    ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; itune/2
xmrefp  refsense      unitmirror    vdd           vdd           sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p   ad=2.04p   ps=12.68u  pd=12.68u  ; 3/8 core current
xmrefw  refsense      vss           vdd           vdd           sg13_hv_pmos w=0.5u  l=40u   ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u   ; before core starts
xmrefn  refsense      vnb           vss           vss           sg13_hv_nmos w=5u    l=1u    ng=1  as=1.7p    ad=1.7p    ps=10.68u  pd=10.68u  ; iref/2
xmnorp1 norstack      tunesense     vdd           vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; nor
xmnorp2 ready         refsense      norstack      vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; nor
xmnorn1 ready         tunesense     vss           vss           sg13_hv_nmos w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; nor
xmnorn2 ready         refsense      vss           vss           sg13_hv_nmos w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; nor
xmholdp hold          ready         vdd           vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u   ; inverter
xmholdn hold          ready         vss           vss           sg13_hv_nmos w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; inverter

* Without iref the drain regulator has no tail current, so the cascode is
* lifted and the tail reference runs as a plain cascoded diode.
xmcasup vdd           refsense      cascode       vss           sg13_hv_nmos w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; small pull-up

*------------------------------------------------------------------------------
* Tail line clamp without vdd
*------------------------------------------------------------------------------
* While vdd is absent, itune would otherwise charge vtn towards its source.
xmclamp vtn           clampgate     vss           vss           sg13_hv_nmos w=20u   l=1u    ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; half tail unit
xmclmpp clampgate     vdd           vtn           vtn           sg13_hv_pmos w=1u    l=0.5u  ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; on while vdd low
xmclmpn clampgate     vdd           vss           vss           sg13_hv_nmos w=1u    l=4u    ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   ; weak pull-down

.ends bias
