# VBUF swing

## 1 Design

vbuf sets its tail currents by a replica loop, so the CML swing follows vdd and not the bias current. A replica
branch of sixteen load units in series carries a sixteenth of the divider buffer's tail current through a fully
switched input device. A five-transistor amplifier compares the replica's output with a reference of 0.60 vdd and
drives every tail gate, so each load drops 0.40 vdd when its side carries the whole tail current.

The divider cells (div23_first, div23 and retime) are designed for a clock of at least 0.35 V peak to peak on each
side of ck_p and ck_n. That is the one figure that verification of this interface needs, and the row
vbuf_clock_swing holds vbuf to it at every corner. The vco bench measures each side as the mean peak-to-peak over
the whole cycles of every tuning point of every band (nermash.swing), with div23_first and retime as the load, and
prints the least (vbuf_ck_swing_v).

## 2 Failures

The swings of vbuf's outputs are listed below for each version of the cell. Versions 1 to 3 give the least and
greatest single-ended swing over the 16 bands at vtune 0.6 V, taken as the peak-to-peak of the whole plateau. Version
4 gives the least swing of the current measure over every tuning point except the first one of band 8, where the bank
had not settled (see below).

| Version | Change                    | Corner | div_p, div_n (V) | out_p, out_n (V) | Cause of the miss                          |
|---------|---------------------------|--------|------------------|------------------|--------------------------------------------|
| 1       | 25 fF stand-ins as loads  | tt     | 0.297 to 0.381   | 0.299 to 0.385   | 10 µm pairs at 2 mA do not switch fully    |
| 2       | div23_first, retime loads | slow   | 0.214 to 0.227   | 0.328 to 0.357   | 254 Ω loads against about 250 fF of clock gates |
| 3       | 109 Ω units, 48 µm pair   | slow   | 0.272 to 0.299   | 0.289 to 0.319   | incomplete switching and RC loss at 125 °C |
| 4       | swing target 0.40 vdd     | slow   | 0.313            | 0.325            | the pair does not switch on band 15's small tank swing |

The clock inputs of div23_first and retime contain eight 20 µm clocked pairs between them on each line, which is about
250 fF with the wires. The first tuning point after the change from band 7 to band 8 read 0.292 V at slow, because
bits 0 to 2 recharge their plates through 5 k (vco_bank_settling.md), and the bench now waits 8 ns on that change
instead of 2 ns. At the slow corner the tank swing falls to 0.61 V peak to peak differential on band 15, and a
48 µm pair at 3.8 mA has too little gain there to reach its target swing.

## 3 Fix

The divider buffer drives its loads through 109 Ω units with 4.4 mA at tt, and its input pair is 96 µm wide. The
pair's gate capacitance adds an estimated 30 fF across the tank, so the fixed tank capacitor was trimmed from 34.7 µm to
34.4 µm square. The output buffer uses four units in series at a quarter of the current, because outbuf's
AC-coupled input is light. The final cell gives the swings below (vco bench, schematic, commit 00e7c03).

| Corner | ck_p, ck_n least (V) | out_p, out_n least (V) | High level (V) | Power (mW) |
|--------|----------------------|------------------------|----------------|------------|
| tt     | 0.456                | 0.432                  | 1.192          | 7.32       |
| slow   | 0.354                | 0.314                  | 1.120          | 5.87       |
| fast   | 0.503                | 0.497                  | 1.258          | 8.82       |

Note that vbuf now takes 7.3 mW at tt against its 6 mW budget, which the total of 90 mW absorbs. The least swing
is always on band 14 or 15, where the tank swing is smallest, and at slow it leaves only 4 mV above the divider's
minimum. The figures at the crossings are in crossings_osc.md.

## 4 Least swing at slow after the divider changed

With the divider cells of the final divider (a cell 1 whose clock switches are a fifth narrower and whose stages run
at 1.2 times the current), the CI run of commit f9d4bdd measured 0.349 V at slow, 1 mV under the row
vbuf_clock_swing. The swing reference moved from 0.60 to 0.58 vdd (RA from 20 to 21 µm), a target of 0.42 vdd. The
loop bench's transistor start at tt then failed at one end of the range. That failure was the simulator's, not the
cell's: the first time step of the whole IP fails at some start voltages under each solver, and the loop bench now
climbs a ladder of solvers there (loop.md section 16). With the reference at 0.58 vdd and the fixed tank capacitor of
vco_corner_coverage.md section 5, the vco bench gives the figures below (`signoff sim signoff/nermash.toml vco
--corner C`, schematic, the commit that made this change).

| Corner | ck_p, ck_n least (V) | Band | out_p, out_n least (V) | High level (V) | Power (mW) |
|--------|----------------------|------|------------------------|----------------|------------|
| tt     | 0.463                | 14   | 0.441                  | 1.191          | 7.55       |
| slow   | 0.356                | 15   | 0.318                  | 1.117          | 6.04       |
| fast   | 0.512                | 14   | 0.510                  | 1.258          | 9.08       |

The slow corner holds 6 mV above the divider's design minimum of 0.35 V. The cost is 0.2 mW more in vbuf at tt.

## 5 Swing reference at 0.5 vdd

The drawn div23_first at first needed about 0.43 V of clock at slow, against the 0.356 V that vbuf held there, and
neither side of the interface had margin (layout_div23_first.md section 4). The swing reference moved from 0.58 vdd to
0.5 vdd (RA from 21 to 30 µm, RA equal to RB), a target swing of 0.5 vdd, and the cell was made to need less swing,
so the design minimum of 0.35 V (nermash/clock.py) stays. The divider buffer's pair and loads are unchanged, so the
tank sees the same input devices. The table below gives the vco bench's figures in the fresh-clone CI run of commit
29260f5 (tt, slow, fast) and `signoff sim signoff/nermash.toml vco --corner slow --at temp=-40` at the same commit,
with the extracted div23_first and retime as the load.

| Point                | ck_p, ck_n least (V) | Band | out_p, out_n least (V) | vbuf power (mW) | Before (V) |
|----------------------|----------------------|------|------------------------|-----------------|------------|
| tt                   | 0.535                | 15   | 0.501                  | 9.36            | 0.463      |
| slow                 | 0.390                | 15   | 0.344                  | 7.02            | 0.356      |
| fast                 | 0.598                | 14   | 0.592                  | 11.10           | 0.512      |
| ss, 1.14 V, -40 °C   | 0.481                |      |                        |                 | 0.409      |

The margin over the design minimum at slow rises from 2 % to 11 %. The extra swing costs 1.8 mW in vbuf at tt (9.36
against 7.55 mW) and 1.0 mW at slow. With the pair at its larger current the
highest frequency at slow fell from 3.1236 to 3.1197 GHz, 1.45 % above 3.075 GHz. The lowest at fast is 2.8717 GHz,
1.8 % below 2.925 GHz. The clock's low level falls with the larger swing, and the tail headroom of the clocked
pairs that it drives is in layout_div23_first.md section 6.
