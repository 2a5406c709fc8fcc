*==============================================================================
* trim.sp  itune for a 400 MHz code-0 pole, as every bench sets it
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @REPO@/cells/biquad.sp
.include @REPO@/benches/fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* stimulus
vip sip 0 dc 1.45 ac 0.5
vin sin 0 dc 1.45 ac -0.5
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

.param itune=50u b0=0 b1=0 b2=0

.control
set num_threads=1
.include @REPO@/benches/trim.sp
print itune_trim f0
.endc
.end
