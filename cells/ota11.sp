*==============================================================================
* ota11.sp  double-input OTA driving V1
*==============================================================================
* i(V1) = A*gm*vin - gm*VO with A = 0.36/4 = 0.089 at u = 1.5.

.subckt ota11 inp inn vop von v1p v1n ctl vtn vpb vdd vss
* input group, A*gm
xa1   inp inn v1n v1p vtn vss  unit_input   $ one input-type unit

* feedback group, gm
xb1   vop von v1p v1n vtn vss  unit_pair    $ four units set gm = w0*C
xb2   vop von v1p v1n vtn vss  unit_pair
xb3   vop von v1p v1n vtn vss  unit_pair
xb4   vop von v1p v1n vtn vss  unit_pair

* loads, 2.5 Iu per side in 4u load units of Iu/10
xlfp  v1p vpb vdd vdd  sg13_hv_pmos w=80u l=0.5u ng=20
+     as=16.4p ad=15.2p ps=96.2u pd=87.6u   $ fixed, 20 units
xlfn  v1n vpb vdd vdd  sg13_hv_pmos w=80u l=0.5u ng=20
+     as=16.4p ad=15.2p ps=96.2u pd=87.6u
xlcp  v1p ctl vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u     $ common-mode control, 5 units
xlcn  v1n ctl vdd vdd  sg13_hv_pmos w=20u l=0.5u ng=5
+     as=4.4p ad=4.4p ps=26.2u pd=26.2u

.ends ota11
