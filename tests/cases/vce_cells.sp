*==============================================================================
* vce_cells.sp  npn13G2 with collector and emitter held
*==============================================================================

.subckt held vss params: vc=1.2 ve=0.3
vc     c vss  {vc}
ve     e vss  {ve}
rb     c b    100k
xq     c b e vss  npn13G2
.ends held

.subckt probe node ref vss
xq     node ref ref vss  npn13G2
.ends probe
