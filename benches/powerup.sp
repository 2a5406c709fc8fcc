*==============================================================================
* powerup.sp  operating point from a supply ramp
*==============================================================================
* Control lines. Newton iteration from zero fails at random codes and corners
* (every node NaN), while a power-up transient settles everywhere, so each
* operating point starts from the end of a 100 ns ramp of vdd, itune and iref,
* which itself starts from the trivial dead state.
* Leaves the circuit reset with the ns_* guesses of benches/nodesets.sp set.

* An operating point that Newton still misses from these guesses falls back
* to a transient with a 100 ns supply ramp, the path of the power-up itself.
* Command benches run without the configuration's init lines, so it is set here.
optran 1 1 1 2n 2u 100n

alterparam powerup = 1
alterparam ns_on = 0
reset
tran 2n 1.5u
let pu_end = length(time) - 1
let ns_value = v(xdut.v1p)[pu_end]
alterparam ns_v1p = $&ns_value
let ns_value = v(xdut.v1n)[pu_end]
alterparam ns_v1n = $&ns_value
let ns_value = v(xdut.v2p)[pu_end]
alterparam ns_v2p = $&ns_value
let ns_value = v(xdut.v2n)[pu_end]
alterparam ns_v2n = $&ns_value
let ns_value = v(xdut.vop)[pu_end]
alterparam ns_vop = $&ns_value
let ns_value = v(xdut.von)[pu_end]
alterparam ns_von = $&ns_value
let ns_value = v(xdut.xcore.vcm)[pu_end]
alterparam ns_vcm = $&ns_value
let ns_value = v(xdut.xcore.vcas)[pu_end]
alterparam ns_vcas = $&ns_value
let ns_value = v(xdut.xcore.vtn)[pu_end]
alterparam ns_vtn = $&ns_value
let ns_value = v(xdut.xcore.vpb)[pu_end]
alterparam ns_vpb = $&ns_value
let ns_value = v(xdut.xcore.vnb)[pu_end]
alterparam ns_vnb = $&ns_value
let ns_value = v(xdut.xcore.vrest)[pu_end]
alterparam ns_vrest = $&ns_value
let ns_value = v(xdut.xcore.ctl1)[pu_end]
alterparam ns_ctl1 = $&ns_value
let ns_value = v(xdut.xcore.ctl2)[pu_end]
alterparam ns_ctl2 = $&ns_value
let ns_value = v(xdut.xcore.t0)[pu_end]
alterparam ns_t0 = $&ns_value
let ns_value = v(xdut.xcore.t1)[pu_end]
alterparam ns_t1 = $&ns_value
let ns_value = v(xdut.xcore.t2)[pu_end]
alterparam ns_t2 = $&ns_value
let ns_value = v(xdut.xcore.c0)[pu_end]
alterparam ns_c0 = $&ns_value
let ns_value = v(xdut.xcore.c1)[pu_end]
alterparam ns_c1 = $&ns_value
let ns_value = v(xdut.xcore.c2)[pu_end]
alterparam ns_c2 = $&ns_value
let ns_value = v(xdut.xcore.xcm1.x)[pu_end]
alterparam ns_x1 = $&ns_value
let ns_value = v(xdut.xcore.xcm2.x)[pu_end]
alterparam ns_x2 = $&ns_value
let ns_value = v(xdut.xcore.xo34.ctl)[pu_end]
alterparam ns_ctl3 = $&ns_value
let ns_value = v(xdut.xcore.xbuf.casc_gate)[pu_end]
alterparam ns_cascgate = $&ns_value
let ns_value = v(xdut.xcore.xbuf.pbias)[pu_end]
alterparam ns_bufbias = $&ns_value
let ns_value = v(xdut.xcore.xcode.pbias)[pu_end]
alterparam ns_codebias = $&ns_value
let ns_value = v(xdut.xcore.xcode.vref)[pu_end]
alterparam ns_coderef = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.level)[pu_end]
alterparam ns_level0 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.mirror)[pu_end]
alterparam ns_mirror0 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.tail)[pu_end]
alterparam ns_tail0 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.b_inv)[pu_end]
alterparam ns_binv0 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.b_buf)[pu_end]
alterparam ns_bbuf0 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.t_drv1)[pu_end]
alterparam ns_tdrv10 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.t_drv2)[pu_end]
alterparam ns_tdrv20 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.c_drv1)[pu_end]
alterparam ns_cdrv10 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit0.c_drv2)[pu_end]
alterparam ns_cdrv20 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.level)[pu_end]
alterparam ns_level1 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.mirror)[pu_end]
alterparam ns_mirror1 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.tail)[pu_end]
alterparam ns_tail1 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.b_inv)[pu_end]
alterparam ns_binv1 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.b_buf)[pu_end]
alterparam ns_bbuf1 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.t_drv1)[pu_end]
alterparam ns_tdrv11 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.t_drv2)[pu_end]
alterparam ns_tdrv21 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.c_drv1)[pu_end]
alterparam ns_cdrv11 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit1.c_drv2)[pu_end]
alterparam ns_cdrv21 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.level)[pu_end]
alterparam ns_level2 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.mirror)[pu_end]
alterparam ns_mirror2 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.tail)[pu_end]
alterparam ns_tail2 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.b_inv)[pu_end]
alterparam ns_binv2 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.b_buf)[pu_end]
alterparam ns_bbuf2 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.t_drv1)[pu_end]
alterparam ns_tdrv12 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.t_drv2)[pu_end]
alterparam ns_tdrv22 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.c_drv1)[pu_end]
alterparam ns_cdrv12 = $&ns_value
let ns_value = v(xdut.xcore.xcode.xbit2.c_drv2)[pu_end]
alterparam ns_cdrv22 = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs0.ts)[pu_end]
alterparam ns_0ts = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs0.tn)[pu_end]
alterparam ns_0tn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs0.tail)[pu_end]
alterparam ns_0tail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1a.ts)[pu_end]
alterparam ns_1ats = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1a.tn)[pu_end]
alterparam ns_1atn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1a.tail)[pu_end]
alterparam ns_1atail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1b.ts)[pu_end]
alterparam ns_1bts = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1b.tn)[pu_end]
alterparam ns_1btn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs1b.tail)[pu_end]
alterparam ns_1btail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2a.ts)[pu_end]
alterparam ns_2ats = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2a.tn)[pu_end]
alterparam ns_2atn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2a.tail)[pu_end]
alterparam ns_2atail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2b.ts)[pu_end]
alterparam ns_2bts = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2b.tn)[pu_end]
alterparam ns_2btn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2b.tail)[pu_end]
alterparam ns_2btail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2c.ts)[pu_end]
alterparam ns_2cts = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2c.tn)[pu_end]
alterparam ns_2ctn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2c.tail)[pu_end]
alterparam ns_2ctail = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2d.ts)[pu_end]
alterparam ns_2dts = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2d.tn)[pu_end]
alterparam ns_2dtn = $&ns_value
let ns_value = v(xdut.xcore.xbst.xs2d.tail)[pu_end]
alterparam ns_2dtail = $&ns_value
alterparam powerup = 0
alterparam ns_on = 1
reset
