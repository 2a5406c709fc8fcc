*==============================================================================
* ota_boost.sp  boost OTA, 3-bit binary-weighted segments
*==============================================================================
* Injects -K*gm*vin into VO, K = code * 0.60 * A by count. Every segment's current
* always flows, steered from one edge to its signal pair or its null pair.

.subckt ota_boost inp inn vop von t0 t1 t2 c0 c1 c2 vcm vtn vss
* bit 0
xs0   inp inn vop von t0 c0 vcm vtn vss  unit_lsb

* bit 1
xs1a  inp inn vop von t1 c1 vcm vtn vss  unit_lsb
xs1b  inp inn vop von t1 c1 vcm vtn vss  unit_lsb

* bit 2
xs2a  inp inn vop von t2 c2 vcm vtn vss  unit_lsb
xs2b  inp inn vop von t2 c2 vcm vtn vss  unit_lsb
xs2c  inp inn vop von t2 c2 vcm vtn vss  unit_lsb
xs2d  inp inn vop von t2 c2 vcm vtn vss  unit_lsb
.ends ota_boost
