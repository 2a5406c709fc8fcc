*==============================================================================
* vce_order_ba.sp  higher VCE first
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xhigh  vss  held vc=1.4 ve=0.3
xlow   vss  held vc=1.0 ve=0.3
.ends biquad
