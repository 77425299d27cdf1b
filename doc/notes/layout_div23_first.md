# div23_first layout

The first 2/3 cell of the divider is drawn by `layout/div23_first.py` (`make layout`), which writes
`build/gds/div23_first.gds`. Every device is a kit PCell from SG13_dev and every wire is drawn by the script.
The cell is 98.95 um wide and 37.00 um high (3661 um²).

## 1. Floorplan

The cell is built in columns between a vss rail along the bottom and a vdd rail along the top, both 2 um wide
on Metal1 and Metal2. From left to right the columns hold the p level converter, the bias and reference, the
swallow gate y, the latches fm and fs, the clock buffer, and the latches mm and ms. Every latch column has the
same rows: its tail on the vss rail, the clocked pair above it, then the input pair and the hold pair side by
side, and the rppd loads hanging from the vdd rail. The rows line up across the cell, so the bias line, the
clock tracks and the gate tracks run straight from one column to the next.

The clock buffer stands between the two flops, so ck_p and ck_n each reach two latches on either side. Both
run on Metal2, ck_p under the clocked pairs and ck_n over them, and each clocked finger meets its track through
a single contact and Metal1 riser. Both tracks join the buffer's drains by the same 1.8 um jog at each end, and
the buffer's loads R2 and R3 are mirrored over its pair. clk_p and clk_n are labelled on the buffer's own gate
tracks, which keeps the input wiring to the gate fingers themselves.

Matched devices share one multi-finger PCell, so they share its diffusion. The table below gives the order of
the fingers in each group, in units of two fingers unless stated.

| Group                         | Devices        | Order                       |
|-------------------------------|----------------|-----------------------------|
| latch inputs (fm, mm)         | M11 M12 M13    | A C B B C A (common centroid) |
| latch inputs (ms)             | M34 M35        | A B B A                     |
| latch inputs (fs)             | M19 M20        | single fingers, interdigitated |
| hold pairs (fm, mm, ms)       | 3 + 3 fingers  | A B B A A B, single fingers |
| hold pair (fs)                | M21 M22        | A B B A                     |
| clocked pairs                 | 4 + 4 fingers  | A B B A                     |
| clocked pair (fs)             | M23 M24        | A B B A A B                 |
| clock buffer                  | M3 M4          | A B B A, four times         |
| swallow gate                  | M41 M42 M43    | single fingers, A B B C C A |

Each tail lies directly under its clocked pair, with its vss columns dropped straight into the rail. The hold
pair of each latch sits on the side of the next stage, so its gate tracks run on into that stage's inputs
(fm into fs, mm into ms). The long stage-to-stage nets (out_p to mm, modout_n to y, y_p, vref and p_n) run on
Metal4 above the pair rows. Rails, tail wires and the clock buffer's tail carry up to 1.9 mA and are drawn
2 um wide (1.6 um for the buffer's tail track) with two cuts per tail jumper, which holds them near 1 mA per um.

R4 and R5 (34.5 um) are the longest bodies of the cell, so they stand at its left edge over the full height with
their vdd ends in the top rail. The pmos M6 has its own NWell and a 1 um ntap1 under the vdd rail. C1 sits high
over the bias column, where its vss plate (Metal5) covers only the slow vref and p_n trunks; its TopMetal1 plate
reaches the vref trunk through a Metal5 island beside the plate. Substrate ties run under the vss rail and as
1 um strips between the columns, which keeps every nmos within the 20 um of LU.b.

Note that the clock column is as wide as the buffer's tail M5 (28.5 um), so an area of about 28 um by 13 um
above the buffer is unused.

## 2. Results

The cell was judged by `signoff run signoff/div23_first.toml` on the extracted netlist (Magic, capacitance only),
and the same bench ran on the schematic with `signoff sim signoff/div23_first.toml div23_first --schematic` at tt
and slow. The bench (benches/div23_first.py) clocks the cell at 0.35 V peak to peak on each side, the divider's
design minimum of doc/notes/mmd.md, through vbuf's source impedance, with the next cell (div23, dividing by 2) and
retime as its loads and p switching in blocks of six next-cell periods. The schematic runs were made before the
estimated wire loads were put back into it, so they carry no wire load on the cell's own nets.

| Check or figure                 | Schematic, tt | Schematic, slow | Extracted, tt | Extracted, slow | Extracted, fast |
|---------------------------------|---------------|-----------------|---------------|-----------------|-----------------|
| drc                             |               |                 | clean         |                 |                 |
| lvs                             |               |                 | match         |                 |                 |
| wiring capacitance (fF)         |               |                 | 336.7         |                 |                 |
| count errors at 3.075 GHz       | 0             | 0               | 0             | 7               | 0               |
| highest clock with no error (GHz) | 4.0, the top step | 3.6         | 3.8           | none            | 4.0, the top step |
| clock to output at 3.075 GHz (ps) | 100.7       | 109.6           | 113.7         | 120.7           | 104.3           |
| cell power at 3.075 GHz (mW)    | 6.15          | 4.84            | 6.15          | 4.82            | 7.83            |

The bench now ends its scan of clocks at the first one that miscounts, because fmax_ghz is the highest clock
below which every listed clock counts and no higher clock can change it. At slow it then runs 3.075 GHz alone
(52.8 processor seconds against 581.5 for the whole scan, with the same figures at 3.075 GHz, in
`signoff sim signoff/div23_first.toml div23_first --corner slow` at commit b6c390c), so the figures above
3.075 GHz at slow in this note come from the runs before that change.

The clock nets carry most of the added wiring. Summing the extracted capacitors on each net (coupling counted on
both nets) gives about 23 fF on ck_p and 22 fF on ck_n against the 10 fF estimated for each, 17.5 and 15.2 fF on
out_p and out_n against 15 fF, and 20.1 fF on modout_n against 7.3 fF on modout_p, whose run across the cell on
Metal4 is the longest of the cell. The clock to output grows by 13 ps at tt and 11 ps at slow.

## 3. Count failure at slow

At slow the extracted cell miscounts at every step from 3.075 GHz up, while the schematic counts to 3.6 GHz. In
the mmd bench at slow, with the extracted cell in the chain, retime gave no output at all, and modout of the first
cell swung only between 0.54 and 0.84 V (run with a copy of signoff/nermash.toml that had the cell's layout key,
`signoff sim ... mmd --corner slow`). In the cell's own bench at slow and 3.075 GHz the divide by 2 is
right, but with p at 1 the cell swallows a cycle in only every other period of the next cell (next-cell counts 4,
5, 4, 5 where 5, 5, 5, 5 are asked), so one modin pulse in two is missed. The swallow path runs from mm and ms
through modout_n and the y gate into fm.

The wiring was located by rerunning that deck at slow with the extracted netlist's capacitors removed by groups
(scratch copies of the deck, not in CI). The table below gives the next-cell counts of each run (25 to 27 periods, p
at 0 for the first six and then in blocks); a run passes when the counts follow p.

| Capacitors removed                              | Next-cell counts           | Result |
|-------------------------------------------------|----------------------------|--------|
| none                                            | 444444454545444444444454545 | fails |
| every capacitor of the cell                     | 4444445555554444445555555  | counts |
| those on modout_n only                          | 444444454545444444444454545 | fails |
| those on ck_p, ck_n and ck_tl                   | 4444446444574444446544554  | fails  |
| those on vref, ibias and the p converter        | 44444474544444444464544454 | fails  |
| those on the mm and ms latches and modout       | 4444445555554444445555555  | counts |
| those on the fm and fs latches, out and y       | 4444445555554444445555555  | counts |

Neither the clock nets nor modout_n alone break it. The latch nodes do, which the schematic's estimates left out:
fm_p and fm_n carry 13.1 and 13.7 fF of wiring, mm_p and mm_n 12.9 and 10.9 fF, and each of the tails and
source nodes about 10 fF. Removing either half of that restores the count, so the cell at slow runs with only a few
percent of margin, as the schematic with estimated loads already did (it counted only to 3.1 GHz at slow in
doc/notes/crossings_divider.md).

What would mend it is either less wiring on the latch nodes (the hold pairs' gate tracks and the stage-to-stage
runs are the long parts) or latches that are faster at slow, with lower load resistors and more tail current at the
same swing. Neither is built yet, so signoff/nermash.toml still simulates the schematic with its estimated wire
loads, and the row stands in signoff/pending. This is the first attempt.

## 4. Failures met while drawing

Each failure found by LVS or by DRC while the cell was drawn is listed below with its cause and fix.

| Check  | Failure                                        | Cause                                                        | Fix                                                |
|--------|------------------------------------------------|--------------------------------------------------------------|----------------------------------------------------|
| lvs    | port ibias open                                 | its label lay past the end of the bias line                  | label moved onto the line                          |
| lvs    | y_n split from its load                         | the load wire stopped one column short of the y_n drain      | wire extended to that column                       |
| lvs    | fm_n, fm_p, mm_p and mm_n split in two          | a 0.21 um gap between the hold pair's gate track and the wire to the next stage | wire run over all fingers of both groups |
| drc    | M2.d, M4.d (area under 0.144 um²)               | lone 0.29 um pads in the middle of via stacks                | such islands grown to 0.38 um squares              |
| drc    | TM1.a (width under 1.64 um)                     | the TopMetal1 tab to the vref via stood 0.8 um below C1's plate | C1 moved down so the tab lines up with its edge |

## 5. Layout fault

tests/faults/layout_ck_p_via.patch leaves out the Via2 that joins the right-hand ck_p jumper to its track, so the
latches mm and ms lose ck_p. Applied to a copy, `signoff extract` failed with the schematic's ck_p and ck_n
unmatched; signoff/div23_first.toml plants it as a [[fault]] that lvs must catch.
