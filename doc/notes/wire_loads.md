# Wires between the divider blocks

## 1 Design

A block that is still a schematic carries estimated loads for its own wires and for the wires to its next stages.
A drawn block keeps only its extraction, which ends at its pins, so the wires from a drawn block to its neighbours are
estimated one level above it. div23_first is the only drawn block, and its wires are in spice/mmd.sp. The wire from
cell 1's modout to retime belongs between mmd and retime in nermash_analog, but it is placed inside mmd, so that a
deck that leaves mmd out (the loop's settling run) drops the wire with it and leaves no floating node.

Each wire is a kit cparasitic (cap_cpara), which follows the cap corner, of the floorplan length times the capacitance
per micron of Metal3. It is never less than the estimate that the same net carried before the cell was drawn, which
was the cell schematic's own load (15 fF on out and modout, 5 fF on each clock input) and, on out, the 5 fF of
mmd.sp's routing.

## 2 Capacitance per micron

Metal3 is taken at 0.183 fF/µm, the value of the kit's layer table for parasitic estimation
(`$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/config.tcl`, LAYERS_RC, Metal3 cap 1.82832E-04 pF/µm, an RC fit of
routed designs that includes their neighbours). Magic's extraction rules of the kit
(`libs.tech/magic/ihp-sg13g2-extract.tech`) give Metal3 11.994 aF/µm² of area and 31.352 aF/µm of fringe on each
edge to the substrate, which is 0.068 fF/µm for a 0.4 µm wire with no neighbour, so the table's value is the more
pessimistic of the two. The cell's outputs are labelled on Metal3, and its clock inputs on Metal2.

## 3 Floorplan

Only cell 1 is drawn (98.95 µm by 37.00 µm), so the floorplan below places the other blocks around its pins. It is
an estimate until those blocks are drawn.

- Cells 2, 3 and 4 stand in a column above cell 1, each in a row 37 µm high with cell 1's order of columns. Their
  pins are taken at cell 1's positions moved up by one row per cell.
- vbuf's divider clock (ck_p and ck_n) rises along the right edge of cell 1. Its own wire is vbuf's 25 fF
  (cells/vbuf.sch), and cell 1's inputs take stubs from it.
- retime stands to the right of that trunk beside cell 1, with its modout inputs at its left edge, taken at
  x = 104 µm and y = 27.4 µm.

The pins of cell 1 that the wires reach are listed below, from build/gds/div23_first.gds.

| Pin      | x (µm) | y (µm) | Layer  |
|----------|--------|--------|--------|
| out_n    | 40.18  | 27.4   | Metal3 |
| out_p    | 43.76  | 27.4   | Metal3 |
| modout_n | 64.30  | 27.4   | Metal3 |
| modout_p | 66.86  | 27.4   | Metal3 |
| clk_n    | 78.33  | 11.1   | Metal2 |
| clk_p    | 78.33  | 17.3   | Metal2 |
| modin_p  | 46.51  | 23.0   | Metal2 |
| modin_n  | 46.51  | 23.9   | Metal2 |

Each length is the Manhattan distance between the pins of the pair's longer side, plus 10 µm for the jogs and vias
at both ends, rounded up to a whole micron.

## 4 Wires

The table below lists every wire between the divider blocks, with the load that the simulated decks carry on it.

| Net (mmd.sp)       | From               | To                     | Length (µm) | Reason for the length                            | Layer  | fF/µm | From length (fF) | Before drawing (fF)         | Carried (fF) | Where                  |
|--------------------|--------------------|------------------------|-------------|--------------------------------------------------|--------|-------|------------------|-----------------------------|--------------|------------------------|
| o1_p, o1_n         | cell 1 out         | cell 2 clock           | 72          | 34.6 across and 26.9 up to the next row, and 10  | Metal3 | 0.183 | 13.2             | 15 in cell 1, 5 in mmd.sp   | 20           | mmd.sp                 |
| mod_p, mod_n       | cell 1 modout      | retime                 | 50          | 39.7 across to retime's left edge, and 10        | Metal3 | 0.183 | 9.2              | 15 in cell 1                | 15           | mmd.sp                 |
| clk_p, clk_n       | vbuf's trunk       | cell 1 clock amplifier | 31          | 20.6 in from the cell's edge, and 10             | Metal3 | 0.183 | 5.7              | 5 in cell 1                 | 5.7          | mmd.sp                 |
| m2_p, m2_n         | cell 2 modout      | cell 1 modin           | 72          | 20.4 across and 41.4 down, and 10                | Metal3 | 0.183 | 13.2             | 15 in div23, 5 in mmd.sp    | 20           | div23.sch and mmd.sp   |
| o2, o3, m3, m4     | div23 out, modout  | next cell              | 72          | as o1 and m2, one row higher                     | Metal3 | 0.183 | 13.2             | 15 in div23, 5 in mmd.sp    | 20           | div23.sch and mmd.sp   |

The floor set by the earlier estimate governs every wire except the clock stubs, and the loads of the div23 nets are
unchanged. div23 keeps its own estimates until it is drawn. When it is, its wires move to mmd.sp in the same way.
The div23_first bench (benches/div23_first.py) loads its cell with the same wires as mmd.sp, and tests/test_mmd.py
holds the two equal.

## 5 Loads added to the decks

Against commit 69f7976, every deck that includes spice/mmd.sp (the mmd bench, and the loop bench through
nermash_analog) carries 15 fF more on o1_p and o1_n, 15 fF on mod_p and mod_n (none before) and 5.7 fF on clk_p
and clk_n, which are vbuf's ck_p and ck_n in nermash_analog. The div23_first bench carries 15 fF more on out_p and
out_n, 10 fF more on mod_p and mod_n and 5.7 fF on clk_p and clk_n. The vco bench's loaded deck, whose
tuning run the mmd bench also uses for the oscillator's top, carries the same wires on its cell 1 (20 fF on dout_p
and dout_n beside cell 2's 25 fF clock load, 15 fF on dmod_p and dmod_n and 5.7 fF on div_p and div_n), where it
carried none before.

## 6 Start of the mmd bench's oscillator run

At commit bac0b86 the mmd bench's oscillator run held a nodeset of the HBTs' thermal nodes at no temperature rise on
every try, and at slow it failed at its operating point on the 4 and 5 mV tank offsets ("The temperature limiting
function received NaN", then the first time step at xvco.xq1). The nodeset became a ladder beside the tank offsets,
so the runner tries the kit's guess and the nodeset on every offset. At commit 1743ef0, with cell 1's wires in the
deck, the run failed at 4 mV with either guess and at 5 mV with the kit's guess, and started with the nodeset at
5 mV (start_retries 3 in the run of section 7). Every oscillator deck now takes the same ladder from
nermash/bench.py (HBT, nodeset first), and the mmd bench runs the vco bench's deck unchanged
(doc/notes/start_ladder.md section 5).

## 7 Results

The mmd bench was run with the wires as `signoff sim signoff/nermash.toml mmd --corner slow` at commit 1743ef0, with
the extracted div23_first in the chain and every other cell from its schematic. The table below sets its figures
beside those of CI run O of commit 93e4f24 (README section 2), which had none of the wires.

| Figure                                         | Run O, no wires | With the wires | Unit |
|------------------------------------------------|-----------------|----------------|------|
| count errors, ratios 23, 24, 20 and 28         | 0               | 0              |      |
| time from a change of p to the next read       | 3.83            | 3.831          | ns   |
| least read window of p over ratios 20 to 28    | 4.23            | 4.238          | ns   |
| read window at ratios 23 and 24                |                 | 5.276          | ns   |
| retime's clock to q                            |                 | 388.5          | ps   |
| oscillator's top, band 0 at 0.9 V              | 3.120           | 3.1199         | GHz  |
| cell 1 power                                   |                 | 5.87           | mW   |

Run O's figures are rounded as README prints them, and the wires move none of them by more than that rounding.

The div23_first bench and the mmd bench were run again with the wires at commit 99c77aa, at slow and at slow with
-40 °C, each alone on a core (`signoff sim signoff/div23_first.toml div23_first --corner slow`, the same with
`--at temp=-40`, and `signoff sim signoff/nermash.toml mmd --corner slow --at temp=-40 --samples 0`). The table
below gives their figures, all on the extracted div23_first.

| Figure                                        | div23_first, slow | div23_first, slow, -40 °C | mmd, slow, -40 °C | Limit  |
|-----------------------------------------------|-------------------|---------------------------|-------------------|--------|
| count errors at 3.075 GHz                     | 0 of 19 periods   | 0 of 19 periods           | 0 of 62 periods   | 0      |
| highest clock with no error (GHz)             | 3.3               | 3.8                       |                   | ≥ 3.4 (stretch) |
| clock to output (ps)                          | 113               | 112.1                     |                   |        |
| least read window of p, ratios 20 to 28 (ns)  |                   |                           | 4.257             |        |
| time from a change of p to its next read (ns) |                   |                           | 3.852             | ≥ 0    |

Every count holds with the wires. The stretch row div_fmax falls from 3.4 GHz (run O, no wires) to 3.3 GHz at slow,
so the cell's speed margin above the 3.075 GHz that it must count is 7 % at slow, and the row stands in
signoff/pending. The cell was not changed for it.
