# div23_first layout

The first 2/3 cell of the divider is drawn by `layout/div23_first.py` (`make layout`), which writes
`build/gds/div23_first.gds`. Every device is a kit PCell from SG13_dev and every wire is drawn by the script.
The cell is 98.95 um wide and 37.00 um high (3661 um²).

## 1. Floorplan

The cell is built in columns between a vss rail along the bottom and a vdd rail along the top, both 2 um wide
on Metal1 and Metal2. From left to right the columns hold the p level converter, the bias and reference, the
swallow gate y, the latches fm, fs, mm and ms side by side, and the clock buffer at the right end. Every latch column has the
same rows: its tail on the vss rail, the clocked pair above it, then the input pair and the hold pair side by
side, and the rppd loads hanging from the vdd rail. The rows line up across the cell, so the bias line, the
clock tracks and the gate tracks run straight from one column to the next.

The clock buffer stands at the end of the row of latches, with its pair at the left end of its own tail next to
ms, so the four latches and y lie together and the swallow path (ms through modout_n and y back into fm) and the
stage-to-stage nets stay short. ck_p and ck_n run on Metal2 from the buffer straight to fm, ck_p under the clocked
pairs and ck_n over them, and each clocked finger meets its track through a single contact and a Metal1 riser of
the least width (0.16 um). One Metal3 jog for each net joins the buffer's drains to its track, and the buffer's
loads R2 and R3 are mirrored over its pair. clk_p and clk_n are labelled on the buffer's own gate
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
(fm into fs, mm into ms). Those two gate tracks run on G1 and G3, 1.8 um apart (gate rows at 23.9, 24.8 and 25.7
um), because coupling between the two sides of a master latch took most of the margin at slow (section 5). For the
same reason out_n returns to fm's inputs on a Metal4 trunk at 31.0 um, the drain tracks of each pair row stop at the
columns they join and lie at 19.1, 20.35 and 21.95 um, and the bias line runs at 9.6 um, away from ck_p. The other
stage-to-stage nets (out_p to mm, modout_n to y, y_p, vref and p_n) run on Metal4 above the pair rows. The clock
buffer's tail carries 2.3 mA at the bias design point and the latch tails up to 0.86 mA. Rails and tail wires are
drawn 2 um wide (1.6 um for the buffer's tail track) with two cuts per tail jumper. The current density of the
wires is not checked by the DRC deck.

R4 and R5 (34.5 um) are the longest bodies of the cell, so they stand at its left edge over the full height with
their vdd ends in the top rail. The pmos M6 has its own NWell and a 1 um ntap1 under the vdd rail. C1 sits high
over the bias column, where its vss plate (Metal5) covers only the slow vref and p_n trunks; its TopMetal1 plate
reaches the vref trunk through a Metal5 island beside the plate. Substrate ties run under the vss rail and as
1 um strips between the columns, which keeps every nmos within the 20 um of LU.b.

Note that the clock column is as wide as the buffer's tail M5 (28.5 um), so an area of about 28 um by 13 um
above the buffer is unused.

## 2. Results

The cell is judged by `signoff run signoff/div23_first.toml` on its extracted netlist, and signoff/nermash.toml
simulates the same netlist in every bench that holds the cell. That netlist is Magic's capacitance-only extraction
(`signoff extract`) with its couplings under 0.1 fF replaced by the same capacitance from each net to vss
(layout/extracted.py), because those tiny couplings made the whole IP's time step collapse
(loop_extracted_cell.md). No capacitance is dropped. The bench
(benches/div23_first.py) clocks the cell at the design minimum of nermash/clock.py (0.35 V peak to peak on each side)
through vbuf's source impedance, with the next cell (div23, dividing by 2) and retime as its loads and p switching in
blocks of six next-cell periods. The schematic holds no estimated wire loads, so the view that LVS matches is the
netlist that xschem writes. The cell's wires to its next blocks are carried one level above, in spice/mmd.sp and in
the bench's deck alike, from the floorplan of wire_loads.md.

The table below gives the figures of the cell as now sized and drawn (sections 1 and 5) from `signoff run
signoff/div23_first.toml --only spec,pex -j 3` at commit 4a30088 on Magic's netlist, extracted layout. The same
run on the lumped netlist at commit 7f70805 gave the same counts and highest clocks. The scan of clocks ends at the
first one that miscounts, because fmax_ghz is the highest clock below which every listed clock counts.

| Figure                            | tt              | slow  | fast            |
|-----------------------------------|-----------------|-------|-----------------|
| count errors at 3.075 GHz         | 0               | 0     | 0               |
| highest clock with no error (GHz) | 4.0, the top step | 3.4 | 4.0, the top step |
| clock to output at 3.075 GHz (ps) | 97.7            | 107.6 | 89.4            |
| cell power at 3.075 GHz (mW)      | 7.55            | 5.86  | 9.63            |

At slow 3.5 GHz gives 14 count errors, so the stretch row div_fmax (3.4 GHz, 10 % over 3.075 GHz) is met at every
corner. The wiring capacitance is 318.4 fF against 336.7 fF as first drawn.

## 3. First attempt: the count failure at slow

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
same swing. The runs of this section used the cell as first drawn (commit a58ef71) and are the first attempt.

## 4. Second attempt: more clock swing at the interface

The same extracted cell at slow counts once its clock is raised. Scratch copies of the bench at commit 9220d3b, with
only the design minimum changed, gave the results below (the swing is the one read at the cell).

| Clock at the cell (mV) | Count errors at 3.075 GHz | Count errors at 3.2 GHz |
|------------------------|---------------------------|-------------------------|
| 385                    | 9                         |                         |
| 407                    | 13                        |                         |
| 430                    | 0                         |                         |
| 441                    | 0                         | 12                      |
| 498                    | 0                         | 15                      |
| 520                    | 0                         | 9                       |

At -40 °C with ss and 1.14 V the cell counted with 386 mV. So the cell needed about 0.43 V at slow, and even 0.52 V
left it under 4 % of frequency margin. vbuf could not supply 0.43 V with margin at slow. Its divider buffer was
driven by a sine at band 15's tank swing at slow (0.574 V peak to peak differential, 2.7 GHz), loaded by the
extracted cell and retime, in scratch decks at commit 9220d3b, and gave the least swings below.

| vbuf's divider buffer                          | Least swing (V) | vbuf power (mW) |
|------------------------------------------------|-----------------|-----------------|
| as built, swing reference 0.42 vdd             | 0.351           | 6.02            |
| swing reference 0.5 vdd                        | 0.390           | 7.00            |
| reference 0.5 vdd, input pair 144 µm           | 0.417           | 7.13            |
| reference 0.5 vdd, input pair 192 µm           | 0.429           | 7.21            |
| reference 0.55 vdd, input pair 144 µm          | 0.429           | 7.54            |
| as built, tank driven with 0.8 V differential  | 0.485           |                 |
| as built, at 1 GHz                             | 0.396           |                 |

The small tank swing at 125 °C leaves the input pair short of full switching, which the large drive shows, and a
wider pair loads the tank, whose tuning range has 1.5 % of margin at slow. More swing alone therefore could not
close the interface with margin on both sides, and the cell had to need less.

## 5. Third attempt: faster latches and a new floorplan

Every stage of the cell runs at 1.19 times its current, with the bias diode cut from 5 µm to 4.2 µm, and every
load is cut by the same factor, so each swing and the level of vref hold (the p level converter keeps its 9 kΩ loads
and swings 0.64 V). The M master moves from 5 µm to 6 µm tail fingers and its loads to 790 Ω, so that it runs at the
current of the other latches at its own 0.45 V swing. div23 gets the same 1.19 times with its loads cut to match.
Every rppd length follows R = (258.6 l + 78) / w ohms with l and w in µm, the fit of the load values that the
schematics already gave. Only
load lengths and two device widths changed in the layout, which stays DRC clean and LVS matched.

The M master's increase came from the chain. With the other stages at 1.19 times, the mmd bench at slow counted
every period but gave no div_clk at the oscillator's top (3.12 GHz, ratios 20 and 28). Cell 1's modout pulse was 215
ps wide against a period of 320 ps and rose to only 0.38 V of its 0.54 V swing, so retime missed it. The M master
reads NOT F, and F fell only about 190 ps before the clock edge that closes the master, so the master was still
regenerating when the slave opened, and modout rose 165 ps after that edge against 62 ps for its fall one period
later. With the M master at the current of the other latches the pulse is 275 to 286 ps wide and the chain counts at slow at 3.075 and 3.12 GHz (mmd bench,
`signoff sim signoff/nermash.toml mmd --corner slow` at commit 0a2b8a3). The cell then takes 7.55 mW at tt
against 6.15 mW before, and the three div23 about 0.3 mW more each.

The floorplan was then redrawn (section 1). With the clock buffer between the flops, modout_n crossed the whole cell
on Metal4. Moving the buffer to the end alone took about 5 fF off modout_n and out_p but left slow's highest clock
where it was, and removing capacitors by groups from scratch copies of the extracted netlist at slow showed that the
coupling between the two sides of fm and of mm set the limit. The hold gate tracks, out_n's return, the drain tracks
and the bias line were moved for that (section 1). The table below compares the extracted capacitance of each net,
summed with coupling counted on both nets, on the sizes of commit 5dcb015 (M master still on 5 µm tails).

| Net      | As first drawn (fF) | Redrawn (fF) |
|----------|---------------------|--------------|
| fm_p     | 13.12               | 10.34        |
| fm_n     | 13.71               | 11.97        |
| mm_p     | 12.99               | 11.33        |
| mm_n     | 10.99               | 9.39         |
| modout_n | 20.36               | 14.22        |
| modout_p | 7.39                | 6.72         |
| out_p    | 17.56               | 11.82        |
| out_n    | 15.22               | 13.97        |
| y_p      | 6.44                | 6.13         |
| ck_p     | 23.11               | 21.28        |
| ck_n     | 21.88               | 21.15        |

The coupling between fm_n and fm_p fell from 4.75 to 2.86 fF, and between mm_p and mm_n from 4.29 to 2.55 fF. The
highest clock that counts at slow moved as listed below (div23_first bench on the extracted cell).

| Cell                                                      | Commit  | Highest clock at slow (GHz) |
|-----------------------------------------------------------|---------|-----------------------------|
| as first drawn                                            | 9220d3b | none, 3.075 miscounts       |
| stages at 1.19 times, first floorplan                     | 5dcb015 | 3.075                       |
| stages at 1.19 times, redrawn                             | 98d5a18 | 3.2                         |
| M master on 6 µm tails and div23 at 1.19 times, first floorplan | 0a2b8a3 | 3.3                   |
| both, redrawn                                             | 4a30088 | 3.4                         |

## 6. Clock swing budget

The divider's clock interface is held to one design minimum, 0.35 V peak to peak on each side of ck_p and ck_n at
the cells, defined once in nermash/clock.py with vbuf's source impedance. The row vbuf_clock_swing holds vbuf to it,
the div23_first and mmd benches trim their sources so that the cells see it, and a test holds the row and the
definition equal. The minimum stays at 0.35 V because the third attempt lowered the swing that the cell needs. The
table below gives both sides of the interface.

| Side                                                   | slow  | ss, 1.14 V, -40 °C | tt    | fast  |
|--------------------------------------------------------|-------|--------------------|-------|-------|
| least swing run that counts at 3.075 GHz (V)           | 0.244 | 0.220              | 0.222 | 0.222 |
| design minimum (V)                                     | 0.35  | 0.35               | 0.35  | 0.35  |
| vbuf's least divider-clock swing (V)                   | 0.390 | 0.481              | 0.535 | 0.598 |

The first row comes from scratch copies of the cell's bench at commit 4a30088 (extracted) with the design minimum
changed; at slow 0.223 V gave 2 count errors, and at the other points 0.22 V was the lowest run. The last row is vbuf's
figure from the vco bench (vco_vbuf_swing.md section 5). The cell's side thus has at least 43 % of margin and vbuf's
11 %.

vbuf's swing reference moved from 0.58 vdd to 0.5 vdd (RA from 21 to 30 µm), a target swing of 0.5 vdd. It costs
1.8 mW in vbuf at tt (vco_vbuf_swing.md section 5). More swing lowers the clock's low level. The tail node
of the clock amplifier of div23_first fell from 0.304 to 0.273 V at slow and from 0.235 to 0.186 V at -40 °C, and retime's from 0.327 to 0.295 V and
from 0.254 to 0.203 V (scratch decks of vbuf driving the extracted cell and retime from band 15's tank swing, at
commits 9220d3b and 5dcb015). The cell still counts at 3.075 GHz with the full swing of each point driven into it:
0.50 V at -40 °C, 0.57 V at tt and 0.61 V at fast (scratch copies of the bench at commit 5dcb015). The tuning range, which vbuf's input pair loads, keeps 1.45 % above 3.075 GHz at slow and 1.8 % below 2.925 GHz at fast.
outbuf's input takes vbuf's larger output swing too. The corrected duty cycle is 50.56 % at slow in the CI run of
commit 29260f5, and `signoff sim signoff/nermash.toml dcc --corner slow --at temp=-40` at the same commit gives
50.35 % with vbuf's output at 0.594 V, and 50.06 to 50.80 % over its ten mismatch samples.

## 7. Failures met while drawing

Each failure found by LVS or by DRC while the cell was drawn is listed below with its cause and fix.

| Check  | Failure                                        | Cause                                                        | Fix                                                |
|--------|------------------------------------------------|--------------------------------------------------------------|----------------------------------------------------|
| lvs    | port ibias open                                 | its label lay past the end of the bias line                  | label moved onto the line                          |
| lvs    | y_n split from its load                         | the load wire stopped one column short of the y_n drain      | wire extended to that column                       |
| lvs    | fm_n, fm_p, mm_p and mm_n split in two          | a 0.21 um gap between the hold pair's gate track and the wire to the next stage | wire run over all fingers of both groups |
| drc    | M2.d, M4.d (area under 0.144 um²)               | lone 0.29 um pads in the middle of via stacks                | such islands grown to 0.38 um squares              |
| drc    | TM1.a (width under 1.64 um)                     | the TopMetal1 tab to the vref via stood 0.8 um below C1's plate | C1 moved down so the tab lines up with its edge |

## 8. Layout fault

tests/faults/layout_ck_p_via.patch leaves out the Via2 that joins the ck_p jumper beside the clock buffer to the
ck_p track, so the buffer's drains and R2 keep ck_p while the clocked pairs of all four latches lose it. The patch
was rewritten for the redrawn floorplan, whose single jog per clock net replaced the two jogs that the first patch
cut. Applied to a copy of commit 98d5a18, `signoff extract` failed with 40 nets against 39 and ck_p and ck_n
unmatched, and `signoff run signoff/div23_first.toml --only faults` caught it by lvs. signoff/div23_first.toml plants
it as a [[fault]] that lvs must catch.
