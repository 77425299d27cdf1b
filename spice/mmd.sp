* ============================================================================
* mmd.sp  multi-modulus divider of four 2/3 cells
* ============================================================================

.subckt mmd vdd vss ib_div1 ib_div2 ib_div3 ib_div4 clk_p clk_n p0 p1 p2 p3 mod_p mod_n

* ---- supply of each cell, read by the benches ----
vsup1 vdd vdd1 0
vsup2 vdd vdd2 0
vsup3 vdd vdd3 0
vsup4 vdd vdd4 0

* ---- cells, fastest first ----
xcell1 vdd1 vss ib_div1 clk_p clk_n p0 m2_p m2_n o1_p o1_n mod_p mod_n div23_first
xcell2 vdd2 vss ib_div2 o1_p o1_n p1 m3_p m3_n o2_p o2_n m2_p m2_n div23
xcell3 vdd3 vss ib_div3 o2_p o2_n p2 m4_p m4_n o3_p o3_n m3_p m3_n div23
* the last cell's modin is held active at the rails
xcell4 vdd4 vss ib_div4 o3_p o3_n p3 vdd4 vss o4_p o4_n m4_p m4_n div23

* ---- routing between the cells ----
xw1p o1_p vss cparasitic c=5f
xw1n o1_n vss cparasitic c=5f
xw2p o2_p vss cparasitic c=5f
xw2n o2_n vss cparasitic c=5f
xw3p o3_p vss cparasitic c=5f
xw3n o3_n vss cparasitic c=5f
xv2p m2_p vss cparasitic c=5f
xv2n m2_n vss cparasitic c=5f
xv3p m3_p vss cparasitic c=5f
xv3n m3_n vss cparasitic c=5f
xv4p m4_p vss cparasitic c=5f
xv4n m4_n vss cparasitic c=5f

.ends mmd
