# VCO coverage at the corners

## 1 Failure

With 34 µm of PMOS and 12 µm of NMOS varactor per side and a bank LSB of 7.6 µm by 7.6 µm, the oscillator covered
2.808 to 3.232 GHz at tt, 14.1 % of 3 GHz. The fast corner moved every band up by 5.0 % and the slow corner moved them
down by 4.4 %. The lowest frequency at fast was 2.949 GHz, so outputs from 2.925 GHz upward could not be reached.

## 2 Cause

Nearly all of the tank capacitance is MIM (the fixed capacitor, the bank and the base coupling), and the MIM corners
move it by about ±10 %. The thin-oxide varactors and the device capacitances do not follow, so the shift is a little
under half of that in frequency. The frequency plan allows for ±3.5 %. At slow the varactors' span also shrinks
against the grown MIM step, by about 1.15 in the ratio of span to step.

## 3 Fix

The bank LSB was enlarged to 8 µm by 8 µm, with the other bits scaled by area, and the varactors to 38 µm of PMOS and
14 µm of NMOS per side. The fixed capacitor was trimmed to 34.7 µm by 34.7 µm to centre the range. The results are
listed below, for vtune 0.3 to 0.9 V and all 16 bands.

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (%) |
|--------|--------------|---------------|-------------------|
| tt     | 2.767        | 3.236         | 56.8              |
| slow   | 2.650        | 3.097         | 35.5              |
| fast   | 2.902        | 3.390         | 79.6              |

The cost is a gain of about 78 MHz/V at 3.0 GHz and tt against the planned 64 MHz/V, and about 0.38 pF of varactor
capacitance on vtune. Bands 3 and 4 overlapped least at tt and slow because the step that sets bit 2 and clears bits 0
and 1 was about 6 % larger than its neighbours. Shrinking C2P and C2N alone does not help, because the excess moves to
the step from band 7 to band 8. With C2P and C2N at 15.6 µm the least overlap at slow fell to 15.2 %, so they were
restored to 16 µm. Section 4 shrinks C2 and C3 together.

## 4 Uneven steps

The steps at vtune 0.6 V fell smoothly from band 0 to band 15, except where bit 2 or bit 3 was set and the bits below
it cleared. At tt the step from band 3 to band 4 was 32.7 MHz against 31.7 and 29.8 MHz beside it, 6.4 % above the
mean of its neighbours, and the steps from band 7 to 8 and from band 11 to 12 were 6.1 % and 6.5 % above theirs. Those
three pairs overlapped least (57.1 % at tt, band 3). The steps that set bit 1 were within 0.3 % of their neighbours.
C2 was therefore 1.6 % too large against C0 and C1, and C3 1.6 % too large against the three bits below it. Both were
reduced in area by 1.6 % (C2P and C2N from 16 µm to 15.87 µm, C3P and C3N from 22.6 µm to 22.42 µm), after which the
steps fall from 33.7 to 22.7 MHz without a jump and the least overlap rose to 67.1 % at tt, 48.5 % at slow and 88.7 %
at fast, always at band 0. These figures are from the vco bench on the schematic, before and after that change alone.

## 5 Margins at the ends of the range

With 20 fF of estimated wire on each tank side, the range reached 3.094 GHz at slow and 2.899 GHz at fast after the
change of section 4, only 0.6 % above 3.075 GHz and 0.9 % below 2.925 GHz. A drawn tank adds tens of femtofarads, so
each end needs at least 1.5 %, which is 3.121 GHz at slow and 2.881 GHz at fast. The slow corner shifted the highest
frequency by -4.2 % from tt and the fast corner the lowest by +4.8 %, so the range at tt has to span 3.258 over 2.749
GHz, 9.6 % more in log terms than the 3.229 over 2.766 GHz it had.

The four-bit bank gives more range only with a larger step. A step 10.6 % larger alone would have cut the least
overlap at slow from 48.5 % to about 34 %, which still meets band_overlap, but it would have cut the overlap inside
vcomp's window at slow from 15.3 % to about 4 %, below the 10 % of the row vcomp_window_overlap. The window overlap
therefore binds. The varactors were enlarged with the bank, and the fixed capacitor trimmed to keep the range centred.
The changes are listed below.

| Device                   | Before               | After                |
|--------------------------|----------------------|----------------------|
| C0P, C0N                 | 8 µm                 | 8.41 µm (106 fF)     |
| C1P, C1N                 | 11.25 µm             | 11.83 µm             |
| C2P, C2N                 | 15.87 µm             | 16.69 µm             |
| C3P, C3N                 | 22.42 µm             | 23.58 µm             |
| MS0 to MS3               | 16 to 128 µm         | 17.6 to 140.8 µm     |
| MVP1, MVP2               | 38 µm                | 40.6 µm              |
| MVN1, MVN2               | 14 µm                | 15 µm                |
| CF                       | 34.4 µm              | 33.9 µm              |

The results are listed below (vco bench, schematic, commit 00e7c03).

| Corner | Lowest (GHz) | Highest (GHz) | Lowest under 2.925 GHz (%) | Highest over 3.075 GHz (%) | Least overlap (%) | Overlap inside the window (%) | Gain, band 7 (MHz/V) | Capacitance on vtune (fF) |
|--------|--------------|---------------|----------------------------|----------------------------|-------------------|-------------------------------|----------------------|---------------------------|
| tt     | 2.7495       | 3.2634        | 6.00                       | 6.13                       | 60.7              | 29.5                          | 84.7                 | 410.6                     |
| slow   | 2.6345       | 3.1281        | 9.93                       | 1.73                       | 42.5              | 10.6                          | 74.5                 | 391.2                     |
| fast   | 2.8814       | 3.4104        | 1.49                       | 10.91                      | 82.3              | 49.1                          | 97.0                 | 441.3                     |

The slow end holds 1.7 %. The fast end reached 2.8811 GHz (1.50 %) with the divider cells at 50 µA, and 2.8814 GHz
(1.49 %) once they took 60 µA (bias.md), which is 0.3 MHz short of the margin. The overlap inside the window at slow
is 10.6 %, so the sizes leave room for neither a larger step nor a smaller span. A fixed capacitor 0.3 % larger in
area moves both ends down by about 0.1 %: CF went from 33.9 to 33.95 µm square, which with vbuf's swing reference at
0.58 vdd (vco_vbuf_swing.md section 4) gave the figures below (vco bench, schematic, the commit that made this
change).

| Corner | Lowest (GHz) | Highest (GHz) | Lowest under 2.925 GHz (%) | Highest over 3.075 GHz (%) | Least overlap (%) | Overlap inside the window (%) | Gain, band 7 (MHz/V) | Capacitance on vtune (fF) |
|--------|--------------|---------------|----------------------------|----------------------------|-------------------|-------------------------------|----------------------|---------------------------|
| tt     | 2.7466       | 3.2585        | 6.10                       | 5.97                       | 60.9              | 29.6                          | 84.4                 | 409.7                     |
| slow   | 2.6318       | 3.1236        | 10.02                      | 1.58                       | 42.5              | 10.6                          | 74.2                 | 391.2                     |
| fast   | 2.8782       | 3.4055        | 1.60                       | 10.75                      | 82.9              | 49.1                          | 96.6                 | 442.8                     |

Both ends now hold at least 1.5 %: 1.58 % at slow and 1.60 % at fast. The cost of the change is
about 8 % more gain at every band and 26 fF more capacitance on vtune at tt, 441 fF at fast. C3 is 0.5 pF in total, so
the drawn C3 of the filter must shrink to what remains at the corner where the varactors are largest.

A way to gain range without a larger step is to make the fixed capacitance less sensitive to the corner. The kit's MIM
capacitance rises 10 % at the slow corner while thin-oxide MOS capacitance falls about 3 % there, because the oxide is
4 % thicker (an AC run of a 240 µm by 0.26 µm sg13_lv_nmos in inversion against a 30 µm MIM square at 3 GHz, scratch
deck, not in CI). Moving a sixth of the tank capacitance from CF into inverted NMOS would shrink the corner shift by
about 1.2 % at each end. It was not taken, because the kit's RF model (rfmode=1) gives that device a Q of 1.6 at 3 GHz
and the quasi-static model a Q of over 300, and the runs here cannot tell which is right.
