# Transistors against passives

## 1 Runs

`make crossings` ran every block's shortest bench and the model bench at the two corners of
crossings/passives.toml (ss_bcs: ss MOS, wcs HBT, bcs resistors and capacitors; ff_wcs: ff MOS, bcs HBT, wcs resistors
and capacitors), each at -40 and 125 °C and at the supply ends of doc/notes/crossings.md section 1. The mmd decks
hold the extracted div23_first, and every other cell is its schematic. The whole table is in doc/notes/crossings.md
section 4. The failures are listed below, from the run at commit 99c77aa and from the run at commit 33a782e, whose
pump drives its dummy node with a follower and whose pump table was chosen again for it (the ss_bcs, 1.14 V, -40 °C
model run at bd2380c). None is mended yet, and each stands in signoff/pending with the later figure.

## 2 Failures

| Point               | Bench | Row                  | Figure at 99c77aa               | Figure at 33a782e               | Limit     |
|---------------------|-------|----------------------|---------------------------------|---------------------------------|-----------|
| ss_bcs, 1.14 V, -40 °C | model | bandwidth_low     | 0.605 MHz                       | 0.543 MHz                       | ≥ 0.7     |
| ff_wcs, 1.26 V, -40 °C | model | bandwidth_high    | 1.313 MHz (band 4, 0.373 V, code 7) | 1.311 MHz (band 4, 0.373 V, code 4) | ≤ 1.3 |
| ff_wcs, 1.26 V, -40 °C | model | phase_margin      | 58.96°                          | 54.46° (the same point)         | ≥ 55      |
| ff_wcs, 1.14 V, -40 °C | vco   | vcomp_window_overlap | 1.01 % (band 14)             | 1.23 % (band 8)                 | ≥ 10      |
| ff_wcs, 1.14 V, 125 °C | vco   | vcomp_window_overlap | 0.27 % (band 14)             | 0.16 % (band 14)                | ≥ 10      |
| ss_bcs, 1.14 V, 125 °C | mmd   | mmd_count, mmd_p_setup | no period counted at 3.417 GHz | the same                    | 0 errors  |
| ss_bcs, 1.14 V, -40 °C | dcc   | duty_cycle_cold_drive | clk_out does not toggle at 0.36 V drive | the same          | 48 to 52 % |
| ss_bcs, 1.26 V, 125 °C | pump, bleed | ref_spur, pump_offset, bleed_offset | met | the offset sweep stopped | |

The least crossover at ss_bcs and cold has the cause of bandwidth_low_cold (doc/design_review.rst, DR-28): the
varactor's step against vcomp's window at cold, with the pump ladder at its top code. The bcs resistors lower R1 as
well, and the crossover is 0.605 MHz against 0.536 MHz at slow and cold (0.543 against 0.490 MHz at 33a782e, whose
table takes lower codes).

The greatest crossover at ff_wcs sits at the low end of the range (ratio 23.36) with the pump ladder's top code,
which the table, chosen over tt, slow and fast alone, gave there. At 33a782e the table gives code 4 there, and no
code keeps this point and slow inside the limits together (model.md section 3). With the pump's leak gone the margin
falls with the crossover, to 54.46° at this point; a model study on that run's parameters gives 57.0° with C2 a fifth
smaller, but 1.340 MHz. The pump reference sets its current as k vdd / R
with the same resistor type as R1, so their product follows the resistor corner little, and the rise is the
oscillator's gain. The cause was not analysed further.

At ff_wcs the wcs capacitors move every band down (2.62 to 3.11 GHz), and at 1.14 V the bands next to band 14 barely
overlap inside vcomp's window, while they overlap by 12.7 to 18.4 % at 1.26 V. The cause was not analysed.

At ss_bcs the bcs capacitors move the oscillator's top to 3.417 GHz, above the 3.4 GHz at which the drawn cell still
counts at slow, and the hot ss transistors slow the cells further. The divider must count at the oscillator's top,
so that band search never sees a divider that drops pulses.

At ss_bcs and cold the stand-in drive at vbuf's design minimum leaves outbuf without a clock, as it once did at slow
and cold (doc/design_review.rst, R3-1). The bcs MIM couples less of the swing into the self-biased first inverter.
This cause is read from the sizes and was not confirmed by a run.

At ss_bcs, 1.26 V, 125 °C the pump's offset sweep stopped at 33a782e. With the follower the per-period means settle
within the first period, and their last differences, up to 0.066 µA or 0.1 % of the swept currents, lie just above
the 0.064 µA that the bench takes for the step control's scatter, while their fitted ratio (-0.068) is no settling.
