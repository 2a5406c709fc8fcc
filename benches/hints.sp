*==============================================================================
* hints.sp  operating-point nodesets of the equalizer
*==============================================================================
* Every signal node is held only by its common-mode loop, and the bias and the
* code receiver hold a band-gap core and latches, so Newton iteration from zero
* finds no operating point. The hints are the typical levels; the code
* receiver's follow the parameters b0..b2 of the deck.

* signal nodes and common-mode loops
.nodeset v(xdut.v1p)=1.45 v(xdut.v1n)=1.45 v(xdut.v2p)=1.45 v(xdut.v2n)=1.45
.nodeset v(xdut.vop)=1.45 v(xdut.von)=1.45
.nodeset v(xdut.xcore.ctl1)=1.55 v(xdut.xcore.ctl2)=1.55 v(xdut.xcore.xo34.ctl)=1.55
.nodeset v(xdut.xcore.xcm1.x)=1.55 v(xdut.xcore.xcm2.x)=1.55 v(xdut.xcore.xo34.xcm.x)=1.55

* bias
.nodeset v(xdut.xcore.vcm)=1.45 v(xdut.xcore.vtn)=0.84 v(xdut.xcore.vpb)={vdd-0.89} v(xdut.xcore.vnb)=0.94
.nodeset v(xdut.xcore.hold)=0 v(xdut.xcore.xbuf.casc_gate)={vdd-0.16}
.nodeset v(xdut.xcore.xbias.corebase)=1.04 v(xdut.xcore.xbias.coreemitter)=0.31 v(xdut.xcore.xbias.pairmirror)={vdd-1.28}
.nodeset v(xdut.xcore.xbias.unitmirror)={vdd-0.95} v(xdut.xcore.xbias.widemirror)={vdd-0.95} v(xdut.xcore.xbias.collectorgate)=1.82
.nodeset v(xdut.xcore.xbias.cascode)=1.2 v(xdut.xcore.xbias.drainref)=0.357 v(xdut.xcore.xbias.refdrain)=0.357 v(xdut.xcore.xbias.shuntgate)=0.907
.nodeset v(xdut.xcore.xbias.shiftdrain)=1.44 v(xdut.xcore.xbias.shiftref)=1.44 v(xdut.xcore.xbias.ready)={vdd} v(xdut.xcore.xbias.startgate)=0 v(xdut.xcore.xbias.clampgate)=0

* code receiver
.nodeset v(xdut.xcore.xcode.xbit0.b_inv)={vdd*(1-b0)} v(xdut.xcore.xcode.xbit0.b_buf)={vdd*b0} v(xdut.xcore.xcode.xbit0.t_inv)={vdd*(1-b0)} v(xdut.xcore.xcode.xbit0.c_inv)={vdd*b0}
.nodeset v(xdut.xcore.xcode.xbit0.t_drv1)={vdd*b0} v(xdut.xcore.xcode.xbit0.t_drv2)={vdd*(1-b0)} v(xdut.xcore.xcode.xbit0.c_drv1)={vdd*(1-b0)} v(xdut.xcore.xcode.xbit0.c_drv2)={vdd*b0}
.nodeset v(xdut.xcore.t0)={vdd*b0} v(xdut.xcore.c0)={vdd*(1-b0)}
.nodeset v(xdut.xcore.xcode.xbit1.b_inv)={vdd*(1-b1)} v(xdut.xcore.xcode.xbit1.b_buf)={vdd*b1} v(xdut.xcore.xcode.xbit1.t_inv)={vdd*(1-b1)} v(xdut.xcore.xcode.xbit1.c_inv)={vdd*b1}
.nodeset v(xdut.xcore.xcode.xbit1.t_drv1)={vdd*b1} v(xdut.xcore.xcode.xbit1.t_drv2)={vdd*(1-b1)} v(xdut.xcore.xcode.xbit1.c_drv1)={vdd*(1-b1)} v(xdut.xcore.xcode.xbit1.c_drv2)={vdd*b1}
.nodeset v(xdut.xcore.t1)={vdd*b1} v(xdut.xcore.c1)={vdd*(1-b1)}
.nodeset v(xdut.xcore.xcode.xbit2.b_inv)={vdd*(1-b2)} v(xdut.xcore.xcode.xbit2.b_buf)={vdd*b2} v(xdut.xcore.xcode.xbit2.t_inv)={vdd*(1-b2)} v(xdut.xcore.xcode.xbit2.c_inv)={vdd*b2}
.nodeset v(xdut.xcore.xcode.xbit2.t_drv1)={vdd*b2} v(xdut.xcore.xcode.xbit2.t_drv2)={vdd*(1-b2)} v(xdut.xcore.xcode.xbit2.c_drv1)={vdd*(1-b2)} v(xdut.xcore.xcode.xbit2.c_drv2)={vdd*b2}
.nodeset v(xdut.xcore.t2)={vdd*b2} v(xdut.xcore.c2)={vdd*(1-b2)}
.nodeset v(xdut.xcore.xcode.xbit0.level)={vdd*b0} v(xdut.xcore.xcode.xbit0.mirror)={0.75-0.55*b0} v(xdut.xcore.xcode.xbit0.tail)={1.0+0.55*b0}
.nodeset v(xdut.xcore.xcode.xbit1.level)={vdd*b1} v(xdut.xcore.xcode.xbit1.mirror)={0.75-0.55*b1} v(xdut.xcore.xcode.xbit1.tail)={1.0+0.55*b1}
.nodeset v(xdut.xcore.xcode.xbit2.level)={vdd*b2} v(xdut.xcore.xcode.xbit2.mirror)={0.75-0.55*b2} v(xdut.xcore.xcode.xbit2.tail)={1.0+0.55*b2}
