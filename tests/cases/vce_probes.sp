*==============================================================================
* vce_probes.sp  switched-off npn13G2 across the bench pins
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xsupply  vdd    vss    vss probe
xtune    itune  vss    vss probe
xref     iref   vss    vss probe
xdiff    inp    inn    vss probe
xinput   inp    vss    vss probe
xcode    b1     vss    vss probe
xtuneoff vdd    itune  vss probe
xrefoff  vdd    iref   vss probe
rtune    itune  vss    10k
rref     iref   vss    10k
rcode    b1     vss    1k
.ends biquad
