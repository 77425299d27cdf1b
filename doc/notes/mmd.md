# Multi-modulus divider

## 1 Design

The divider is a chain of four 2/3 cells in CML. Cell 1 (div23_first) is clocked by the vbuf divider output at the
oscillator frequency, and cells 2 to 4 (div23) are clocked by the output of the cell before them. Every cell holds
two rising-edge flip-flops and one gate, all on the cell's own clock:

- F, the prescaler flop, with F <= NOT F OR Y. Its output is the cell's out.
- M, the modulus flop, with M <= modin AND NOT F. Its output is the cell's modout.
- Y, the swallow gate, with Y = M AND p.

M is high for one clock period of its own cell in every division cycle, and it rises two clock periods after modin
rises. When p is set, Y holds F high for one more clock period, so the cell divides by 3 once in the division cycle.
The ratio of the chain is 16 + p[3:0], and the divider output is the modout of cell 1. The modin of cell 4 is tied
to the rails (modin_p to vdd, modin_n to vss), so it is always active. The cells expect modin at CML levels or at
the rails, and only modin_n is read.

The logic functions sit in the sampling stage of each master latch. Two input devices in parallel on one side are
compared with vref on the other, which gives a NOR without a second level of stacking. vref is set at mid swing by a
rppd load carrying a fraction of a tail current. The clock switches below the latches work in triode with their gates
at CML level, so each cell starts with a clock amplifier, a differential pair with rppd loads. The p input is
level-shifted inside the cell by a CMOS inverter and a small differential pair.

Every cell mirrors its bias input (ib_div1 to ib_div4, 50 uA at tt) with a diode of one 4.2 um finger. The cells are
sized for a bias of the form k vdd / R in rppd. Every load of the cells is rppd too, so each swing is then a fixed
multiple of vdd over process and temperature. Until the bias cell delivers that form, a bench current of the same form
stands in for it in the crossing runs. The tail currents for a bias input of 50 uA are listed in the table below.

| Stage             | div23_first | div23   | Swing of div23_first | Swing of div23 |
|-------------------|-------------|---------|----------------------|----------------|
| Clock amplifier   | 2.29 mA     | 595 uA  | 0.66 V               | 0.5 V          |
| F master          | 571 uA      | 238 uA  | 0.54 V               | 0.45 V         |
| F slave (out)     | 857 uA      | 357 uA  | 0.54 V               | 0.45 V         |
| M master          | 571 uA      | 238 uA  | 0.45 V               | 0.45 V         |
| M slave (modout)  | 571 uA      | 262 uA  | 0.54 V               | 0.5 V          |
| Swallow gate      | 286 uA      | 119 uA  | 0.54 V               | 0.45 V         |
| vref and p        | 71 uA each  | 60 uA each |                   |                |
| Supply current    | 5.34 mA     | 1.93 mA |                      |                |

## 2 Clock interface

The design minimum of the divider clock is 0.35 V peak to peak on each side (div_p and div_n at the inputs of cell 1
and retime, which are vbuf's ck_p and ck_n), at every corner and crossing. It is defined once, with vbuf's source
impedance, in nermash/clock.py. The vco bench holds vbuf to it (row vbuf_clock_swing), and the mmd and div23_first
benches drive the cells at it, each setting its source from a short run of its own (3 ns) so that the swing read at
the cells is the minimum. The budget of both sides is in layout_div23_first.md section 6.

## 3 Timing of p

Every cell reads its p bit at a single clock edge, the one that ends its modout pulse, where Y decides whether F
stays high. Cell 1 reads last, on the oscillator edge that also ends its modout pulse. The retime flop samples the
modout of cell 1 on exactly that edge, so div_clk rises one retime delay after the last read. Cells 2 to 4 read on
the rising edges of the outputs that clock them, which come earlier in the division cycle, cell 4 first.

The p produced at div_clk edge n is therefore read in the next division cycle, and it sets the length of the period
that starts at div_clk edge n + 1. This latency of one divider cycle is the same for all four cells, and the loop must
account for it. The new p must arrive after the last read before div_clk (hold, met by the retime and register
delays) and before the first read of the next cycle. The read window (p_to_read_ps) is the least time from a rising
edge of div_clk to the next read of p by any cell, and the path from div_clk through the modulator's register and
the level shifters (q_to_p_ps) must fit inside it at the slow corner. No cell needs a latch of its own for p.

## 4 Retime

The retime cell samples the modout of cell 1 with a CML flop on the same vbuf clock as cell 1, behind its own clock
amplifier. A second flop and a CML OR stretch the one-period pulse to two oscillator periods (650 ps at 3.075 GHz),
because the kit flip-flop needs a clock high time of 176 ps at its slow corner. A differential pair with a PMOS mirror
and two inverters converts the result to CMOS. The rising edge of q follows the oscillator edge that samples the
pulse.

## 5 Sizing for the slow corner

With a bias of the form k vdd / R, the tail currents fall to 0.83 of their tt value at the slow corner (ss, 1.14 V,
125 °C, rppd at wcs), while the swings hold. The speed of cell 1 then sets the margin, and the critical loop runs
from the out of cell 1 through the clock amplifier and M slave of cell 2 back to the M master of cell 1, which must
see modin and NOT F together at the edge two oscillator periods later. Every stage of cell 1 other than the M master therefore
runs at 1.2 times the current of its 0.45 V design with the same loads (6 um tail fingers against the 5 um diode),
and the M slave of div23 at 1.1 times. The triode clock switches of cell 1 were narrowed by a fifth to lighten ck_p
and ck_n. Short runs at the slow corner showed each of those increases needed and the M master able to stay at its
design current (section 8).

The wiring of the drawn cell took that margin (layout_div23_first.md). Every stage of both cells now runs at 1.19
times the current above, from a bias diode of 4.2 um, with every load cut by the same factor so that each swing
holds, and the M master of cell 1 runs on 6 um tail fingers at its own 0.45 V swing. The M master reads NOT F from
its own cell's F, which leaves it one period before the edge that closes the master, so at the oscillator's top at
slow (3.12 GHz) a slower master gave modout pulses too short and too small for retime.

The layout of div23_first must keep the wiring on the nets below short and symmetric, because the slow corner has
little margin on each of them.

| Net                       | Why it is sensitive |
|---------------------------|---------------------|
| ck_p, ck_n                | The clock amplifier's swing at 3 GHz is set by its load resistance times an estimated 0.15 pF of switch gates and wire, and its current had to stay at 1.92 mA for the slow corner. |
| out_p, out_n              | F's output carries the next cell's clock, two NOR inputs and its own hold pair. With the earlier sizing its low level settled only 0.07 V below vref at slow. |
| modin_n (m2_n)            | Cell 2's modout must reach the M master of cell 1 within two oscillator periods of the edge of out that launched it. |
| modout_p, modout_n        | The one-period pulse into retime peaked at 50 mV at slow when the clock amplifier was cut to 1.44 mA. |
| vref                      | The single-ended NOR inputs compare with it, so clock coupling onto vref moves every threshold of the cell. |
| fm_tl, fs_tl, mm_tl, ms_tl and vss | fm_tl sat at 0.27 to 0.35 V at slow with the earlier sizing, so a drop in the vss wiring pushes the tails toward triode. |

## 6 Results

The bench (benches/mmd.py) drives div_p and div_n with a sine through a kit rppd equal to vbuf's divider load and
25 fF of its wire. The source is set to 0.41 V peak to peak, so that the swing at the cells is the design minimum,
and the bench fails when the swing it reads at the cells is more than 5 % away from 0.35 V. The cells are loaded as
in mmd, and div_clk drives a detector flip-flop and the toggle flop that makes p, as in the loop. p alternates 0111
and 1000, so the ratio alternates 23 and 24, and every period is counted against the p applied. The bias comes from
the bias cell when the bench's netlist holds it, and otherwise from a bench current of 50 uA at tt mirrored from
vdd across a kit rppd. The figures below come from the schematics with estimated wire loads.

The table below holds the figures of `signoff sim signoff/nermash.toml mmd --corner tt` (and slow and fast) at
commit 802eea4, whose netlist holds the branch's bias cell (the beta multiplier, 51 uA at tt, 60 uA at slow and
48 uA at fast into a cell's diode). The tt run used commit d2e90ac, which differs only in dropping a div_clk edge
after the run's last clock edge.

| Figure        | tt    | slow  | fast  | Unit |
|---------------|-------|-------|-------|------|
| count_errors  | 0     | 0     | 0     |      |
| periods       | 41    | 41    | 41    |      |
| ratio_min     | 23    | 23    | 23    |      |
| ratio_max     | 24    | 24    | 24    |      |
| clock_pp_mv   | 351   | 342   | 357   | mV   |
| clk_to_q_ps   | 319   | 369   | 278   | ps   |
| p_to_read_ps  | 5362  | 5340  | 5378  | ps   |
| q_to_p_ps     | 333   | 464   | 239   | ps   |
| p_setup_ps    | 5028  | 4876  | 5140  | ps   |
| p_hold_ps     | 619   | 794   | 499   | ps   |
| cell1_mw      | 5.36  | 5.38  | 5.65  | mW   |
| cell2_mw      | 1.96  | 2.03  | 2.06  | mW   |
| cell3_mw      | 1.97  | 2.05  | 2.07  | mW   |
| cell4_mw      | 1.98  | 2.06  | 2.08  | mW   |
| retime_mw     | 3.50  | 3.55  | 3.68  | mW   |
| mmd_mw        | 14.78 | 15.08 | 15.55 | mW   |

clk_to_q_ps runs from the oscillator edge that samples the modout of cell 1 to the rising edge of q. q_to_p_ps runs
from div_clk to the change of p3 through the toggle flop and its buffer. p_setup_ps is the least time from a change
of p to the next read by any cell, and p_hold_ps the least time from the last read to the change. cell1_mw to
cell4_mw and retime_mw are the supply power of each cell, without the bias current that its diode takes, and mmd_mw is their sum.

The read window at the slow corner is 5.34 ns, of which the path from div_clk to p takes 0.46 ns. With the bench bias
of the form k vdd / R (commit 433ac5e, source of 0.40 V) the same bench gave at slow p_to_read_ps 5309, clk_to_q_ps
422 and cell1_mw 4.16, and the five crossing points are in the note on the divider at the crossings.

The plan gives div23_first 5 mW, each div23 2 mW and retime 4 mW at tt. div23_first takes 5.36 mW at tt and misses
its share by 7 %, because the slow corner with the bias of the form k vdd / R needs the current (section 5). The
three div23 cells and retime are inside theirs, and the divider with retime takes 14.8 mW against the plan's 15 mW.

At the slow corner with the bias of the form k vdd / R, the chain counts up to 3.1 GHz and stops at 3.15 GHz, a
margin of less than 3 % over 3.075 GHz on the schematic. The layout's wiring on the nets of section 5 will take
part of that, so the extracted cell must be checked at slow before the margin is relied on.

The bias cell of commit 00e7c03 has the form k vdd / R and gives the dividers and retime 60 uA at tt. With it in
place of the branch's bias cell (netlisted from that commit into a copy of the build), the same bench counted with no
error at tt and slow. At tt it gave cell1_mw 6.16, cell2_mw to cell4_mw 2.26 to 2.29 and retime_mw 4.01, which is
17.0 mW in all and over the plan, and a short run of 8 periods at slow counted with no error at 3.3 GHz. The cells
above are sized for 50 uA at tt, so one of the two increases is enough.

The table below holds the figures of the bench as it now stands (both patterns, the extracted div23_first in the
chain, the bias cell) in the fresh-clone CI run L of commit 7f70805. The figures above it in this section are older
runs on the schematics with estimated wire loads.

| Figure             | slow   | fast   | Unit |
|--------------------|--------|--------|------|
| count_errors       | 0      | 0      |      |
| periods            | 62     | 62     |      |
| f_top_ghz          | 3.1197 | 3.3966 | GHz  |
| clock_pp_mv        | 352    | 352    | mV   |
| clk_to_q_ps        | 387    | 255    | ps   |
| p_to_read_23_24_ps | 5271   | 5319   | ps   |
| p_to_read_20_28_ps | 4234   | 3941   | ps   |
| p_to_read_ps       | 4234   | 3941   | ps   |
| q_to_p_ps          | 464    | 238    | ps   |
| p_setup_ps         | 3826   | 3734   | ps   |
| p_hold_ps          | 765    | 449    | ps   |
| cell1_mw           | 5.87   | 9.64   | mW   |
| cell2_mw           | 2.16   | 3.49   | mW   |
| retime_mw          | 3.17   | 5.12   | mW   |
| mmd_mw             | 15.54  | 25.29  | mW   |

The least read window is 3.94 ns, at fast with ratio 20 at 3.40 GHz, and the flow's constraint on p is to take it.

## 7 Other ratios and frequencies

Since commit 29260f5 the bench also counts p alternating 0100 and 1100 (ratios 20 and 28, the modulator's extremes,
20 periods) at the highest oscillator frequency of the same corner. That frequency is measured in the bench's own
run of the oscillator with vbuf and its loads on band 0 with vtune at 0.9 V, the top of the varactor range and above
every corner's upper comparator threshold, which bounds what the band search and the acquisition can reach. Both
runs are trimmed to the design minimum. count_errors and the p timing figures hold over both runs, and p_to_read_ps
is the least read window over the four ratios, printed with p_to_read_23_24_ps and p_to_read_20_28_ps. The flow's
constraint on p is to take p_to_read_ps.

Short runs made before that, with the cells of commit 433ac5e, the bench bias of the form k vdd / R and a source of
0.40 V, counted the patterns below with no error. They are not part of the sign-off bench.

| p pattern      | Ratios | Corners    | Periods each | Count errors |
|----------------|--------|------------|--------------|--------------|
| 0000 and 1111  | 16, 31 | slow, fast | 10           | 0            |
| 0100 and 1100  | 20, 28 | slow, fast | 9            | 0            |

## 8 Design failures

| Failure | Cause | Fix |
|---------|-------|-----|
| Cell 1 divided by 2 whatever p was | The first latch used 1 um fingers at 0.13 um, whose halo and narrow-width threshold left the devices far too weak. The hold switch needed 0.9 V of Vgs, the tail node fell to 0.3 V and the off switch stayed on. | Devices widened with 4 um fingers, clock switches made wide enough to keep the tail node near 0.3 to 0.4 V |
| Clock pair behind NMOS followers stopped at 3 GHz | The followers slewed the gates of the clock pairs at 1.2 V/ns on 240 uA and gave 0.2 V of clock | Followers removed, triode switches at CML level kept |
| No output with the real vbuf | vbuf gives 0.25 to 0.27 V of swing, and the triode switches need 0.4 V to turn off | A clock amplifier in every cell and in retime |
| Cell 1 missed modin at the slow corner | M <= modin AND F left one oscillator period for cell 2 to answer, and its answer took longer at 125 °C | M <= modin AND NOT F, which gives two periods, with F held high instead of low for the swallow |
| Cell 1 modout stayed low at the slow corner | F fell too slowly on its loaded output to be seen by M within half a period | Output latch of F at 1.5 times the current, output wire estimate 15 fF with 5 fF more in mmd |
| No output at 0.8 of the nominal bias at the fast corner | The swing followed the tail current, and 0.3 V was too little for the NOR gates | Latch swing raised from 0.38 V to 0.45 V, and later a bias of the form k vdd / R that holds it |
| No modout from cell 1 at the slow corner with a bias of the form k vdd / R and the clock at 0.35 V (cells of commit d199875) | The tails fell to 0.83 of their tt current, the clock amplifier gave only 0.37 V on ck_p, and out_p settled only 0.07 V below vref when F was low, so the M master never saw modin AND NOT F | The stages of cell 1 and the M slave of div23 at 1.2 and 1.1 times their current, cell 1's clock switches narrowed (section 5) |
| Cell 1 at 5.43 mW and div23 at 2.13 mW at tt after that mend (commit a31802e) | Every tail of both cells had been raised | Only the stages shown to need it kept the increase (commit aab0707) |
| No div_clk at the slow corner with cell 1's clock amplifier cut to 1.44 mA (commit aab0707, mmd bench with the bench bias) | Its modout pulse peaked at 50 mV differential, too little for retime, although it still crossed zero | Clock amplifier back at 1.92 mA (commit 433ac5e). |
| No div_clk at slow with the extracted div23_first in the chain (modout of cell 1 between 0.54 and 0.84 V) | The cell's wiring, 11 to 14 fF on each latch node, took the little margin the schematic had at slow | Every stage of cell 1 at 1.19 times its current with loads cut to hold the swings (commit 5dcb015), a floorplan with shorter latch nodes (layout_div23_first.md) and the two rows below |
| After that, still no div_clk at slow at 3.075 GHz (mmd bench, cell 1 of commit 5dcb015): modout pulses 87 ps wide | The loop from cell 1's out through cell 2's clock amplifier and M slave back to cell 1 was too slow | div23 at 1.19 times its current with loads cut to hold the swings (commit 0a2b8a3) |
| Then no div_clk at slow at the oscillator's top (3.12 GHz, ratios 20 and 28): modout pulses 215 ps wide, at 0.38 of their swing | Cell 1's M master, still at its design current, had not settled on NOT F when the slave opened | The M master on 6 um tails at its own 0.45 V swing (commit 0a2b8a3) |
