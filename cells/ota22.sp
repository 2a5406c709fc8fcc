*==============================================================================
* ota22.sp  double-input OTA driving V2
*==============================================================================
* i(V2) = gm/2*V1 - 1.375*gm/2*VO; node scaling with gm3 = 2*gm keeps V2 small.

.subckt ota22 v1p v1n vop von v2p v2n ctl vtn vpb vdd vss
* V1 group, gm/2
xa1   v1p v1n v2n v2p vtn vss  unit_pair
xa2   v1p v1n v2n v2p vtn vss  unit_pair

* VO group, 1.375*gm/2
xb1   vop von v2p v2n vtn vss  unit_pair
xb2   vop von v2p v2n vtn vss  unit_pair
xb3   vop von v2p v2n vtn vss  unit_half    $ damping raised for the VO pole and
xb4   vop von v2p v2n vtn vss  unit_quarter $ the buffer load, Q = 1

* loads, 4.75 Iu per side
xlfp  v2p vpb vdd vdd  sg13_hv_pmos w=76u l=0.5u ng=19
+     as=15.04p ad=15.04p ps=87.52u pd=87.52u
xlfn  v2n vpb vdd vdd  sg13_hv_pmos w=76u l=0.5u ng=19
+     as=15.04p ad=15.04p ps=87.52u pd=87.52u
xlcp  v2p ctl vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u
xlcn  v2n ctl vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u

.ends ota22
