* Test input of benches/nodesets.py: a two-level cell with a kit device, a
* drawn core and a subcircuit used twice. Known inner nodes, in order:
*   xdut.mid, xdut.xa.deep, xdut.xa.xi.n1, xdut.xb.deep, xdut.xb.xi.n1,
*   xdut.xcore.ctl, xdut.xcore.x1_tail, xdut.xcore.xcm_e1
* and not x1.e1 inside the core, which its layout does not label.
.include leaf.sp

.subckt biquad inp inn outp outn b0 b1 b2 itune iref vdd vss
xa   inp mid vss  stage
xb   mid outp vss  stage   $ second copy
XCORE outp outn vdd vss  ota34_core
xr   outn vss vss  rppd w=1u l=2u
.ends biquad

.subckt ota34_core a b vdd vss
x1   a b ctl vss  pair
xcm  a ctl vss  amp
.ends ota34_core
