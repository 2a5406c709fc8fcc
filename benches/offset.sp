*==============================================================================
* offset.sp  differential DC offset of V1, V2, VO and the output
*==============================================================================
.include ../cells/biquad.sp
.include fixture.sp

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0  biquad

* both inputs at the same level, code 7
vip sip 0 dc 1.45
vin sin 0 dc 1.45
vb0 sb0 0 {vdig*b0}
vb1 sb1 0 {vdig*b1}
vb2 sb2 0 {vdig*b2}

* the trimmed itune of tt (ac), so a sample costs one operating point
.param itune=51u b0=1 b1=1 b2=1
.param vdd=2.5 vdig=1.2

.control
set num_threads=1
.include powerup.sp
op

* differential levels in mV
let v1_offset_mv = (v(xdut.v1p) - v(xdut.v1n)) * 1e3
let v2_offset_mv = (v(xdut.v2p) - v(xdut.v2n)) * 1e3
let vo_offset_mv = (v(xdut.vop) - v(xdut.von)) * 1e3
let out_diff_mv = (v(outp) - v(outn)) * 1e3
let buffer_offset_mv = out_diff_mv - vo_offset_mv
let out_offset_mv = abs(out_diff_mv)
print v1_offset_mv v2_offset_mv vo_offset_mv buffer_offset_mv out_diff_mv out_offset_mv

* trim pair input, full steering near 0.6 V
let trim_v = v(xdut.xcore.xofs.tg) - v(xdut.xcore.xofs.rg)
print trim_v
.endc
.end
