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

## 4 Reset delay over the corners and crossings

The pump bench measures the reset delay at every run, from the NAND output to the end of the chain in the copy where div
leads, and the width of the resulting pulse at the up output. The figures at the three corners and the two crossings
are listed below (pump bench, schematic, crossings_pump.md gives the runs).

| Point | Reset delay (ps) | Pulse at up (ps) |
|-------|------------------|------------------|
| tt    | 171.9            | 571.0            |
| slow  | 239.0            | 802.3            |
| fast  | 128.3            | 415.4            |
| cold  | 231.6            | 787.8            |
| hot   | 157.8            | 518.7            |

The delay stays below the planned 150 ps at the fast corner, and it has not been mended. The chain's delay moves by a
factor of about 1.9 between the slow and fast corners, while 150 to 250 ps allows only 1.67, so more inverters would
take the slow corner past 250 ps. A fix would take part of the delay from an element with a smaller spread over the
corners, which has not been tried. Note that the pulse at the pump's switches is still more than 400 ps wide at every
point, because it includes the flops' clock-to-output and reset-to-output times.
