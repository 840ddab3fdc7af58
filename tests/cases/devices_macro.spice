* a two-level netlist for the device walk: a top with a block, a block with a nested cell and passives
.subckt leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ; drain a, source vss
xr1 a b vss rppd w=1u l=2u
.ends leaf
.subckt blk in out vdd vss
xp1 out in vdd
+ vdd sg13_hv_pmos w=2u l=0.45u
xl1 out mid vss leaf ; mid is the block's own node
X3 mid in 0 vss sg13_hv_nmos w=1u l=0.45u
.ends blk
.subckt top in out vdd vss
xb in out vdd vss blk
c1 out vss 1f
.ends top
