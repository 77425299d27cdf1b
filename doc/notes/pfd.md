# Detector reset delay

## 1 Design

Two sg13g2_dfrbp_1 are clocked by ref and div, with D held high by a sg13g2_tiehi. The kit has no xschem symbol for
the tie cell, so the schematic draws it on the sg13g2_inv_1 symbol with the tie cell's own netlist format. A NAND of
the two outputs, a chain of inverters and an AND with rst_n drive both resets. Each output is split into a true and a
complement phase, three inverters for the complement and two inverters with an always-on pass gate for the true
phase, so that the pump's switch pairs change together.

## 2 Failure

With four inverters in the chain the reset delay was 114 ps at tt, below the 150 ps that the reset path needs.

## 3 Fix

The chain has six sg13g2_inv_1. The delay from the NAND output to the end of the chain, the width of the pulse that
both outputs carry when ref and div are aligned, and the skew between each output and its complement are listed
below. Skew is the time of the complement's crossing less that of the true phase, both at vdd / 2.

| Corner | Reset delay (ps) | Aligned pulse width (ps) | Skew, rising up (ps) | Skew, falling up (ps) |
|--------|------------------|--------------------------|----------------------|-----------------------|
| tt     | 167              | 582                      | 9.5                  | -15.5                 |
| slow   | 235              | 816                      | 13.2                 | -20.8                 |
| fast   | 120              | 418                      | 6.3                  | -10.1                 |

Note that the delay is 120 ps at the fast corner, where the kit cells are fastest.
