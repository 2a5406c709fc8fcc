*==============================================================================
* vce_undefined.sp  instance of a subckt nobody defines
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xheld  vss  held
xlost  inp inn vss  missing_cell
.ends biquad
