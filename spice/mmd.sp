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

* ---- wires of cell 1, doc/notes/wire_loads.md ----
* The drawn cell's extraction ends at its pins, so its wires to the next blocks are carried here, each at
* 0.183 fF/um of Metal3 over its floorplan length and never under the estimate it carried before. The wire
* from modout to retime is kept inside mmd, so that a deck that leaves mmd out drops it too.
xw1p o1_p vss cparasitic c=20f
xw1n o1_n vss cparasitic c=20f
xc1p clk_p vss cparasitic c=5.7f
xc1n clk_n vss cparasitic c=5.7f
xm1p mod_p vss cparasitic c=15f
xm1n mod_n vss cparasitic c=15f

* ---- routing between the other cells ----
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
