*******************************************************************************
* bias.sp  Tuned bias lines, common-mode and cascode levels
*******************************************************************************

.subckt bias itune iref vtn vpb vcm vcas vnb vrest vdd vss

*------------------------------------------------------------------------------
* Tail reference
*------------------------------------------------------------------------------
* A plain diode: the trim sets itune for the pole frequency, so the absolute
* tail current needs no better than a few percent.
xrtune  itune         vtn           vss                         rppd         w=2u    l=2u                                            ; pin isolation
xmtref  vtn           vtn           vss           vss           sg13_hv_nmos w=20u   l=1u    ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; half tail unit
xcvtn   vtn           vss                                       cap_cmim     w=20u   l=20u                                           ; 0.6 pF, tail noise

*------------------------------------------------------------------------------
* PMOS load reference
*------------------------------------------------------------------------------
xmsink  sinkdrain     vtn           vss           vss           sg13_hv_nmos w=20u   l=1u    ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; itune copy
xmsinkc vpb           vcm           sinkdrain     vss           sg13_hv_nmos w=20u   l=0.5u  ng=4  as=5.3p    ad=3.8p    ps=32.12u  pd=21.52u  ; drain near the tails' VDS
xmload1 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload2 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload3 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload4 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit
xmload5 vpb           vpb           vdd           vdd           sg13_hv_pmos w=4u    l=0.5u  ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u   ; load unit

*------------------------------------------------------------------------------
* Fixed-current reference
*------------------------------------------------------------------------------
xrref   iref          vnb           vss                         rppd         w=2u    l=2u                                            ; pin isolation
xrfixed vnb           fixeddrain    vss                         rppd         w=1u    l=19u                                           ; VDS near 0.65 V
xmfixed fixeddrain    vnb           vss           vss           sg13_hv_nmos w=10u   l=1u    ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; fixed unit

*------------------------------------------------------------------------------
* Common-mode and cascode levels
*------------------------------------------------------------------------------
* vcm is one VBE plus 0.6 V, so it follows the VBE of the pairs and every
* tail keeps its headroom, and vcas sits 0.6 V higher for the common-mode
* amplifiers' cascodes. Nothing here is self-biased or fed back.
xmlvn   levelgate     vnb           vss           vss           sg13_hv_nmos w=10u   l=1u    ng=2  as=3.4p    ad=1.9p    ps=21.36u  pd=10.76u  ; iref copy
xmlvp   levelgate     levelgate     vdd           vdd           sg13_hv_pmos w=8u    l=1u    ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u   ; mirror diode
xmlva   vcas          levelgate     vdd           vdd           sg13_hv_pmos w=8u    l=1u    ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u   ; iref
xmlvb   vcas          levelgate     vdd           vdd           sg13_hv_pmos w=8u    l=1u    ng=2  as=2.72p   ad=1.52p   ps=17.36u  pd=8.76u   ; iref
xrcas   vcas          vcm           vss                         rppd         w=1u    l=23.2u                                         ; 6 kOhm, 0.6 V
xrvcm   vcm           vbe           vss                         rppd         w=1u    l=23.2u                                         ; 6 kOhm, 0.6 V
xqvbe   vbe           vbe           vss           vss           npn13G2      Nx=1 selft=0                                          ; diode, 100 uA
xcvcm   vcm           vss                                       cap_cmim     w=50u   l=50u                                           ; output decoupling
xcvcas  vcas          vss                                       cap_cmim     w=20u   l=20u                                           ; gate decoupling

*------------------------------------------------------------------------------
* Rest level
*------------------------------------------------------------------------------
* Near 0.58 vdd whenever vdd is present. Each signal node leans on it through
* 200 kOhm, so V1, V2 and VO stay near vcm before either current arrives.
xrrtop  vdd           vrest         vss                         rhigh        w=0.5u  l=52u                                           ; 105 kOhm
xrrbot  vrest         vss           vss                         rhigh        w=0.5u  l=72u                                           ; 145 kOhm
xcrest  vrest         vss                                       cap_cmim     w=20u   l=20u                                           ; quiet at 100 MHz

.ends bias
