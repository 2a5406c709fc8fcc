*==============================================================================
* biquad.sp  boost biquad equalizer, top level
*==============================================================================
* H = (A*w0^2 - K*s^2) / (s^2 + s*w0 + w0^2), w0 = gm/C, boost 20*log10(1 + K/A).

.include ota11.sp
.include ota22.sp
.include ota_boost.sp

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xcore  inp inn outp outn b0 b1 b2 itune iref vdd vss
+      v1p v1n v1p v1n v2p v2n v2p v2n vop von vop von vtn vpb vcm vcas vnb  biquad_core
.ends biquad

* The common-mode sense inputs are ports of the core, so that a testbench can
* open each common-mode loop at its sense input with the operating point kept.
* The bias lines are ports too, for the tuning master, which shares them.
.subckt biquad_core inp inn outp outn b0 b1 b2 itune iref vdd vss
+      v1p v1n s1p s1n v2p v2n s2p s2n vop von sop son vtn vpb vcm vcas vnb
* bias and code
xbias  itune iref vtn vpb vcm vcas vnb vrest vdd vss  bias
xcode  b0 b1 b2 t0 t1 t2 c0 c1 c2 vnb vdd vss  code_in

* first integrator, V1
xo11   inp inn vop von v1p v1n ctl1 vtn vpb vdd vss  ota11
xcm1   s1p s1n vcm ctl1 vcas vtn vdd vss  cmfb
xc1p   v1p vss  cap_cmim w=24.2u l=24.2u     $ 0.89 pF, C2 and its extracted wiring, less the VO pole peaking
xc1n   v1n vss  cap_cmim w=24.2u l=24.2u

* second integrator, V2
xo22   v1p v1n vop von v2p v2n ctl2 vtn vpb vdd vss  ota22
xcm2   s2p s2n vcm ctl2 vcas vtn vdd vss  cmfb

* output node, VO
xo34   v2p v2n vop von sop son vcm vcas vtn vpb vdd vss  ota34_core
xbst   inp inn vop von t0 t1 t2 c0 c1 c2 vcm vtn vss  ota_boost

* output buffer and clamp
xbuf   vop von outp outn vcm vnb vdd vss  buffer

* rest resistors
* Before the bias currents arrive they hold every signal node near vrest, so
* no collector floats towards vdd; at 5 uS a side they leave Q unchanged.
xr1p   v1p vrest vss  rhigh w=0.5u l=73.5u   $ 200 kOhm
xr1n   v1n vrest vss  rhigh w=0.5u l=73.5u
xr2p   v2p vrest vss  rhigh w=0.5u l=73.5u
xr2n   v2n vrest vss  rhigh w=0.5u l=73.5u
xrop   vop vrest vss  rhigh w=0.5u l=73.5u
xron   von vrest vss  rhigh w=0.5u l=73.5u

* estimated wire loads
xwip   inp  vss  cparasitic c=30f            $ input routing to OTA11 and DAC
xwin   inn  vss  cparasitic c=30f
xw1p   v1p  vss  cparasitic c=15f
xw1n   v1n  vss  cparasitic c=15f
xw2p   v2p  vss  cparasitic c=5f             $ OTA22 to the core, whose wiring is extracted
xw2n   v2n  vss  cparasitic c=5f
xwop   vop  vss  cparasitic c=10f            $ VO from the core to the DAC, OTA11, OTA22, buffer
xwon   von  vss  cparasitic c=10f
xwvt   vtn  vss  cparasitic c=50f
xwvp   vpb  vdd  cparasitic c=50f

* output offset loop, senses the outputs and trims V1
* It stands last, so the mismatch draws of the other devices keep their
* order and each sample compares with the same sample without it.
xofs   outp outn v1p v1n vcm vnb vdd vss  offset_loop
.ends biquad_core
