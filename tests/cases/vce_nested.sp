*==============================================================================
* vce_nested.sp  two npn13G2 at different depths and ports
*==============================================================================

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xleaf  vdd inp mid vss  Leaf                $ depth 2, ports renamed
XMid   outp Inn vss     middle gain=2       ; depth 3
xwire  mid vss          cparasitic c=10f
.ends biquad

.subckt leaf c b e sub
XQ1    c b e sub  npn13G2 Nx=1
.ends leaf

.SUBCKT middle top bottom rail params: gain=1
* continuation and spaced parameter
x_deep top
+      inner_net
*      comment inside a continued statement
+      rail  DEEP  scale = {gain * 2}
r1     inner_net bottom 1k
.ENDS

.subckt deep coll base sub scale=1
xq     coll base emit sub  npn13g2
xr     emit sub 0  rppd w=1u l=2u
.ends deep
