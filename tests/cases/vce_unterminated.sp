*==============================================================================
* vce_unterminated.sp  subckt that never ends
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xheld  vss  held
