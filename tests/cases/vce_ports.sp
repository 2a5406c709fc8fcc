*==============================================================================
* vce_ports.sp  instance with one node too many
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xheld  vss vdd  held
.ends biquad
