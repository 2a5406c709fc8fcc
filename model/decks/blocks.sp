*==============================================================================
* blocks.sp  node admittances, group gm and the buffer, loops open
*==============================================================================
* The biquad's own blocks, wired as in biquad_core, except that the VO inputs
* of OTA11 and OTA22, OTA22's V1 input and OTA34's V2 input have nets of
* their own. With open = 0 the inductors join them to their nodes, so the
* power-up and every operating point are the closed biquad's. With open = 1
* each of them is held by its node at DC and driven at ac by a test source
* through 1 F. Per-side ac currents of 1 A measure each node's admittance.
.include @HEADER@
.include @NETLIST@
.include @REPO@/cells/biquad.sp
.include @OPEN_CORE@
.include @REPO@/benches/fixture.sp

.subckt biquad_open inp inn outp outn b0 b1 b2 itune iref vdd vss
+     t11p t11n t22ap t22an t22bp t22bn t34p t34n
.param open=0 inject1=0 inject2=0 injecto=0
xcore inp inn outp outn b0 b1 b2 itune iref vdd vss
+     v1p v1n v1p v1n v2p v2n v2p v2n vop von vop von vtn vpb vcm vcas vnb
+     o11p o11n a22p a22n o22p o22n a34p a34n  biquad_core_open

* loop breakers
l11p  vop o11p {1e-12 + open * 1e3}
l11n  von o11n {1e-12 + open * 1e3}
l22ap v1p a22p {1e-12 + open * 1e3}
l22an v1n a22n {1e-12 + open * 1e3}
l22bp vop o22p {1e-12 + open * 1e3}
l22bn von o22n {1e-12 + open * 1e3}
l34p  v2p a34p {1e-12 + open * 1e3}
l34n  v2n a34n {1e-12 + open * 1e3}
c11p  t11p  o11p {1e-18 + open}
c11n  t11n  o11n {1e-18 + open}
c22ap t22ap a22p {1e-18 + open}
c22an t22an a22n {1e-18 + open}
c22bp t22bp o22p {1e-18 + open}
c22bn t22bn o22n {1e-18 + open}
c34p  t34p  a34p {1e-18 + open}
c34n  t34n  a34n {1e-18 + open}

* node probes, 1 A into the p side and out of the n side
i1    v1n v1p dc 0 ac {inject1}
i2    v2n v2p dc 0 ac {inject2}
io    von vop dc 0 ac {injecto}
.ends biquad_open

xdut  inp inn outp outn b0 b1 b2 itune iref vdd 0
+     t11p t11n t22ap t22an t22bp t22bn t34p t34n  biquad_open
+     open={open} inject1={inject1} inject2={inject2} injecto={injecto}

* stimulus
vip   sip 0 dc 1.45 ac {0.5 * drive_in}
vin   sin 0 dc 1.45 ac {-0.5 * drive_in}
vb0   sb0 0 {vdig*b0}
vb1   sb1 0 {vdig*b1}
vb2   sb2 0 {vdig*b2}

* test sources of the opened inputs
vt11p  t11p  0 dc 0 ac {0.5 * drive11}
vt11n  t11n  0 dc 0 ac {-0.5 * drive11}
vt22ap t22ap 0 dc 0 ac {0.5 * drive22a}
vt22an t22an 0 dc 0 ac {-0.5 * drive22a}
vt22bp t22bp 0 dc 0 ac {0.5 * drive22b}
vt22bn t22bn 0 dc 0 ac {-0.5 * drive22b}
vt34p  t34p  0 dc 0 ac {0.5 * drive34}
vt34n  t34n  0 dc 0 ac {-0.5 * drive34}

.param itune=@ITUNE@ b0=0 b1=0 b2=0 open=0
.param drive_in=0 drive11=0 drive22a=0 drive22b=0 drive34=0
.param inject1=0 inject2=0 injecto=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set op_itune = @ITUNE@
@RUNS@
.endc
.end
