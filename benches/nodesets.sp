*==============================================================================
* nodesets.sp  operating-point guesses taken from the power-up transient
*==============================================================================
* benches/powerup.sp fills the ns_* parameters from the end of a supply ramp
* at the same corner, itune and code, so Newton starts next to the answer.
* Nodes inside the drawn core are named as its own nets (xo34.ctl), which the
* extracted netlist keeps. The ramp itself runs with ns_on = 0, because under
* uic a nodeset would also be taken as the state at time zero.

.param ns_on=0
.param ns_v1p=0 ns_v1n=0 ns_v2p=0 ns_v2n=0 ns_vop=0 ns_von=0 ns_vcm=0 ns_vcas=0
.param ns_vtn=0 ns_vpb=0 ns_vnb=0 ns_vrest=0 ns_ctl1=0 ns_ctl2=0 ns_t0=0 ns_t1=0
.param ns_t2=0 ns_c0=0 ns_c1=0 ns_c2=0 ns_x1=0 ns_x2=0 ns_ctl3=0 ns_cascgate=0
.param ns_bufbias=0 ns_codebias=0 ns_coderef=0 ns_level0=0 ns_mirror0=0 ns_tail0=0 ns_binv0=0 ns_bbuf0=0
.param ns_tdrv10=0 ns_tdrv20=0 ns_cdrv10=0 ns_cdrv20=0 ns_level1=0 ns_mirror1=0 ns_tail1=0 ns_binv1=0
.param ns_bbuf1=0 ns_tdrv11=0 ns_tdrv21=0 ns_cdrv11=0 ns_cdrv21=0 ns_level2=0 ns_mirror2=0 ns_tail2=0
.param ns_binv2=0 ns_bbuf2=0 ns_tdrv12=0 ns_tdrv22=0 ns_cdrv12=0 ns_cdrv22=0
.param ns_0ts=0 ns_0tn=0 ns_0tail=0 ns_1ats=0 ns_1atn=0 ns_1atail=0 ns_1bts=0 ns_1btn=0
.param ns_1btail=0 ns_2ats=0 ns_2atn=0 ns_2atail=0 ns_2bts=0 ns_2btn=0 ns_2btail=0 ns_2cts=0
.param ns_2ctn=0 ns_2ctail=0 ns_2dts=0 ns_2dtn=0 ns_2dtail=0

.nodeset v(xdut.v1p)={ns_on*ns_v1p}
.nodeset v(xdut.v1n)={ns_on*ns_v1n}
.nodeset v(xdut.v2p)={ns_on*ns_v2p}
.nodeset v(xdut.v2n)={ns_on*ns_v2n}
.nodeset v(xdut.vop)={ns_on*ns_vop}
.nodeset v(xdut.von)={ns_on*ns_von}
.nodeset v(xdut.xcore.vcm)={ns_on*ns_vcm}
.nodeset v(xdut.xcore.vcas)={ns_on*ns_vcas}
.nodeset v(xdut.xcore.vtn)={ns_on*ns_vtn}
.nodeset v(xdut.xcore.vpb)={ns_on*ns_vpb}
.nodeset v(xdut.xcore.vnb)={ns_on*ns_vnb}
.nodeset v(xdut.xcore.vrest)={ns_on*ns_vrest}
.nodeset v(xdut.xcore.ctl1)={ns_on*ns_ctl1}
.nodeset v(xdut.xcore.ctl2)={ns_on*ns_ctl2}
.nodeset v(xdut.xcore.t0)={ns_on*ns_t0}
.nodeset v(xdut.xcore.t1)={ns_on*ns_t1}
.nodeset v(xdut.xcore.t2)={ns_on*ns_t2}
.nodeset v(xdut.xcore.c0)={ns_on*ns_c0}
.nodeset v(xdut.xcore.c1)={ns_on*ns_c1}
.nodeset v(xdut.xcore.c2)={ns_on*ns_c2}
.nodeset v(xdut.xcore.xcm1.x)={ns_on*ns_x1}
.nodeset v(xdut.xcore.xcm2.x)={ns_on*ns_x2}
.nodeset v(xdut.xcore.xo34.ctl)={ns_on*ns_ctl3}
.nodeset v(xdut.xcore.xbuf.casc_gate)={ns_on*ns_cascgate}
.nodeset v(xdut.xcore.xbuf.pbias)={ns_on*ns_bufbias}
.nodeset v(xdut.xcore.xcode.pbias)={ns_on*ns_codebias}
.nodeset v(xdut.xcore.xcode.vref)={ns_on*ns_coderef}
.nodeset v(xdut.xcore.xcode.xbit0.level)={ns_on*ns_level0}
.nodeset v(xdut.xcore.xcode.xbit0.mirror)={ns_on*ns_mirror0}
.nodeset v(xdut.xcore.xcode.xbit0.tail)={ns_on*ns_tail0}
.nodeset v(xdut.xcore.xcode.xbit0.b_inv)={ns_on*ns_binv0}
.nodeset v(xdut.xcore.xcode.xbit0.b_buf)={ns_on*ns_bbuf0}
.nodeset v(xdut.xcore.xcode.xbit0.t_drv1)={ns_on*ns_tdrv10}
.nodeset v(xdut.xcore.xcode.xbit0.t_drv2)={ns_on*ns_tdrv20}
.nodeset v(xdut.xcore.xcode.xbit0.c_drv1)={ns_on*ns_cdrv10}
.nodeset v(xdut.xcore.xcode.xbit0.c_drv2)={ns_on*ns_cdrv20}
.nodeset v(xdut.xcore.xcode.xbit1.level)={ns_on*ns_level1}
.nodeset v(xdut.xcore.xcode.xbit1.mirror)={ns_on*ns_mirror1}
.nodeset v(xdut.xcore.xcode.xbit1.tail)={ns_on*ns_tail1}
.nodeset v(xdut.xcore.xcode.xbit1.b_inv)={ns_on*ns_binv1}
.nodeset v(xdut.xcore.xcode.xbit1.b_buf)={ns_on*ns_bbuf1}
.nodeset v(xdut.xcore.xcode.xbit1.t_drv1)={ns_on*ns_tdrv11}
.nodeset v(xdut.xcore.xcode.xbit1.t_drv2)={ns_on*ns_tdrv21}
.nodeset v(xdut.xcore.xcode.xbit1.c_drv1)={ns_on*ns_cdrv11}
.nodeset v(xdut.xcore.xcode.xbit1.c_drv2)={ns_on*ns_cdrv21}
.nodeset v(xdut.xcore.xcode.xbit2.level)={ns_on*ns_level2}
.nodeset v(xdut.xcore.xcode.xbit2.mirror)={ns_on*ns_mirror2}
.nodeset v(xdut.xcore.xcode.xbit2.tail)={ns_on*ns_tail2}
.nodeset v(xdut.xcore.xcode.xbit2.b_inv)={ns_on*ns_binv2}
.nodeset v(xdut.xcore.xcode.xbit2.b_buf)={ns_on*ns_bbuf2}
.nodeset v(xdut.xcore.xcode.xbit2.t_drv1)={ns_on*ns_tdrv12}
.nodeset v(xdut.xcore.xcode.xbit2.t_drv2)={ns_on*ns_tdrv22}
.nodeset v(xdut.xcore.xcode.xbit2.c_drv1)={ns_on*ns_cdrv12}
.nodeset v(xdut.xcore.xcode.xbit2.c_drv2)={ns_on*ns_cdrv22}
.nodeset v(xdut.xcore.xbst.xs0.ts)={ns_on*ns_0ts}
.nodeset v(xdut.xcore.xbst.xs0.tn)={ns_on*ns_0tn}
.nodeset v(xdut.xcore.xbst.xs0.tail)={ns_on*ns_0tail}
.nodeset v(xdut.xcore.xbst.xs1a.ts)={ns_on*ns_1ats}
.nodeset v(xdut.xcore.xbst.xs1a.tn)={ns_on*ns_1atn}
.nodeset v(xdut.xcore.xbst.xs1a.tail)={ns_on*ns_1atail}
.nodeset v(xdut.xcore.xbst.xs1b.ts)={ns_on*ns_1bts}
.nodeset v(xdut.xcore.xbst.xs1b.tn)={ns_on*ns_1btn}
.nodeset v(xdut.xcore.xbst.xs1b.tail)={ns_on*ns_1btail}
.nodeset v(xdut.xcore.xbst.xs2a.ts)={ns_on*ns_2ats}
.nodeset v(xdut.xcore.xbst.xs2a.tn)={ns_on*ns_2atn}
.nodeset v(xdut.xcore.xbst.xs2a.tail)={ns_on*ns_2atail}
.nodeset v(xdut.xcore.xbst.xs2b.ts)={ns_on*ns_2bts}
.nodeset v(xdut.xcore.xbst.xs2b.tn)={ns_on*ns_2btn}
.nodeset v(xdut.xcore.xbst.xs2b.tail)={ns_on*ns_2btail}
.nodeset v(xdut.xcore.xbst.xs2c.ts)={ns_on*ns_2cts}
.nodeset v(xdut.xcore.xbst.xs2c.tn)={ns_on*ns_2ctn}
.nodeset v(xdut.xcore.xbst.xs2c.tail)={ns_on*ns_2ctail}
.nodeset v(xdut.xcore.xbst.xs2d.ts)={ns_on*ns_2dts}
.nodeset v(xdut.xcore.xbst.xs2d.tn)={ns_on*ns_2dtn}
.nodeset v(xdut.xcore.xbst.xs2d.tail)={ns_on*ns_2dtail}
