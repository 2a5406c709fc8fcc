* Leaf cells of the nodesets test input.
.subckt stage in out vss
xm   out in deep vss  sg13_hv_nmos w=1u l=1u
xi   deep vss  inner
.ends stage

.subckt inner a vss
xm1  a n1 vss vss  sg13_hv_nmos w=1u l=1u
xr1  n1 vss vss  rppd w=1u l=1u
.ends inner

.subckt pair a b c vss
xq1  c a e1 vss  npn13G2 Nx=1
xr1  e1 tail vss  rppd w=1u l=1u
xm   tail b vss vss  sg13_hv_nmos w=1u l=1u
.ends pair

.subckt amp a b vss
xq   b a e1 vss  npn13G2 Nx=1
.ends amp
