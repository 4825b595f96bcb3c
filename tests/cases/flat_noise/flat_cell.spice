* Flat cell with numbered devices

.subckt unit a b
r1 a b 1k
.ends unit

.subckt flatcell in gnd
X1 in xcore_xf1_b unit
X2 xcore_xf1_b net_3_1 unit
X3 net_3_1 gnd unit
X4 in xcore_xr1_b unit
X5 xcore_xr1_b gnd unit
X6 in gnd
+ unit
.ends flatcell
