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
14 µm of NMOS per side. The fixed capacitor was trimmed to 34.7 µm by 34.7 µm to centre the range. The results are listed
below, for vtune 0.3 to 0.9 V and all 16 bands.

| Corner | Lowest (GHz) | Highest (GHz) | Least overlap (%) |
|--------|--------------|---------------|-------------------|
| tt     | 2.767        | 3.236         | 56.8              |
| slow   | 2.650        | 3.097         | 35.5              |
| fast   | 2.902        | 3.390         | 79.6              |

The cost is a gain of about 78 MHz/V at 3.0 GHz and tt against the planned 64 MHz/V, and about 0.38 pF of varactor
capacitance on vtune. Bands 3 and 4 overlap least at tt and slow because the step that sets bit 2 and clears bits 0
and 1 is about 6 % larger than its neighbours. Shrinking C2P and C2N alone does not help, because the excess moves to
the step from band 7 to band 8. With C2P and C2N at 15.6 µm the least overlap at slow fell to 15.2 %, so they were
restored to 16 µm. Raising the on-state capacitance of bits 0 and 1 a little should even out the steps, but it has
not been tried.
