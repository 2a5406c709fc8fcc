*==============================================================================
* vce_known.sp  one held npn13G2 at VCE = 0.9 V
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xheld  vss  held vc=1.25 ve=0.35
.ends biquad
