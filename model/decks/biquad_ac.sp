*==============================================================================
* biquad_ac.sp  boost of every code at the trimmed itune
*==============================================================================
* Figures as the ac bench takes them: gain at the trim's f0 over the gain at
* 1 MHz, from v(outp) - v(outn). Each code's response is kept in the run
* folder for the datasheet's plots.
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

.param itune=@ITUNE@ b0=0 b1=0 b2=0

.control
set num_threads=1
let f0 = @F0@
set op_itune = @ITUNE@
let sel = 0

while sel < 8
  set op_code = $&sel
  .include @REPO@/benches/powerup.sp
  ac dec 100 1e6 2e9
  let h = v(outp) - v(outn)
  meas ac gain_dc find vdb(h) at=1e6
  meas ac gain_f0 find vdb(h) at=$&f0
  let boost = gain_f0 - gain_dc
  echo "transistor_boost_code$&sel = $&boost"
  set acfile = transistor_ac_code$&sel
  wrdata $acfile h
  let sel[0] = sel + 1
end
.endc
.end
