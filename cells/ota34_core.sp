*==============================================================================
* ota34_core.sp  OTA34, its VO common-mode loop and C2
*==============================================================================
* OTA34 closes VO = 2*V2 - K*vin: its VO group loads the node with 1/gm and the
* boost DAC injects into the same node. The loads carry the DAC's 3.5 Iu as well.

.subckt ota34_core v2p v2n vop von sp sn vcm vcas vtn vpb vdd vss
* V2 group, 2*gm
x31   v2p v2n von vop vtn vss  unit_pair
x32   v2p v2n von vop vtn vss  unit_pair
x33   v2p v2n von vop vtn vss  unit_pair
x34   v2p v2n von vop vtn vss  unit_pair
x35   v2p v2n von vop vtn vss  unit_pair
x36   v2p v2n von vop vtn vss  unit_pair
x37   v2p v2n von vop vtn vss  unit_pair
x38   v2p v2n von vop vtn vss  unit_pair

* VO group, gm
x41   vop von vop von vtn vss  unit_pair
x42   vop von vop von vtn vss  unit_pair
x43   vop von vop von vtn vss  unit_pair
x44   vop von vop von vtn vss  unit_pair

* loads, 15.5 Iu per side (12 here, 3.5 of the DAC)
xlfp  vop vpb vdd vdd  sg13_hv_pmos w=248u l=0.5u ng=62
+     as=48.32p ad=47.12p ps=280.2u pd=271.6u  $ fixed, 4 load units per Iu
xlfn  von vpb vdd vdd  sg13_hv_pmos w=248u l=0.5u ng=62
+     as=48.32p ad=47.12p ps=280.2u pd=271.6u
xlcp  vop ctl vdd vdd  sg13_hv_pmos w=64u l=0.5u ng=16
+     as=13.36p ad=12.16p ps=78.68u pd=70.08u  $ common-mode control
xlcn  von ctl vdd vdd  sg13_hv_pmos w=64u l=0.5u ng=16
+     as=13.36p ad=12.16p ps=78.68u pd=70.08u

* VO common mode
xcm   sp sn vcm ctl vcas vtn vdd vss  cmfb     $ sense pins tied to VO one level up

* C2
xc2p  v2p vss  cap_cmim w=23.4u l=23.4u     $ 0.83 pF + node parasitics = gm/w0
xc2n  v2n vss  cap_cmim w=23.4u l=23.4u
.ends ota34_core
