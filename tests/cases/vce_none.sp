*==============================================================================
* vce_none.sp  top level without any npn13G2
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
rload  outp outn  1k
.ends biquad
