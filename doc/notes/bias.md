# Bias

## 1 Design

The bias cell holds two references. A beta multiplier with a K of 4 (MN2 has four times the fingers of MN1) and an
18.7 k rppd in MN2's source sets 5 µA in each core branch at tt. A start-up device injects current into the core while
vbn is low and is released once vbn rises. Its PMOS outputs, ten times the core mirror, deliver 50 µA each to the
output buffer, the corrector and the window comparator (ib_outbuf, ib_dcc, ib_vcomp).

The tank and the CML stages take their current from a second reference, vdd / 4 over rppd. RA and RB divide vdd by
four, a PMOS-input amplifier with a tail from the beta multiplier forces that voltage across RS (30 k of rppd) through
an NMOS follower, and the follower's 10 µA is mirrored 1:5 into ib_vco and ib_vbuf and 1:6 into ib_div1 to ib_div4 and
ib_retime. Every CML load is rppd, so each swing is a fixed fraction of vdd and does not follow the resistor corner.
en low pulls both PMOS gate lines to vdd, grounds the follower's gate and removes the divider current, so no branch
conducts.

The outputs are listed below.

| Output                          | Reference         | tt value |
|---------------------------------|-------------------|----------|
| ib_vco, ib_vbuf                 | vdd / 4 over rppd | 50 µA    |
| ib_div1 to ib_div4, ib_retime   | vdd / 4 over rppd | 60 µA    |
| ib_outbuf, ib_dcc, ib_vcomp     | beta multiplier   | 50 µA    |

## 2 Start-up time

With 2 µm output devices the outputs reached 45 µA only 0.77 µs after en rose, which is more than the sequencer's 0.5
µs for bias start. The ten outputs put about 2 pF of gate on the PMOS gate line, and the core charged it with its own
5 µA. The output and core PMOS were shortened to 1 µm and the start-up device widened to 2 µm, which brought the time
to 262 to 277 ns over the three corners with ten outputs on that line.

## 3 Currents that follow the beta multiplier

The oscillator's tail and every CML stage first took the beta multiplier's current. That current moves by about -45 %
at ss, 1.14 V and -40 °C and by +65 % at ff, 1.14 V and 125 °C, because it goes as 1 / (µCox R²). The tank swing and
the CML swings followed it (vco_bias_crossings.md). The CML stages now take vdd / 4 over rppd, which moves only with
vdd and the rppd corner (±10 %), and their rppd loads cancel the latter. The tank takes the same current. Its coil is
not rppd, so the tank swing still moves with the rppd corner, with vdd and with the bank's losses, and an amplitude
loop on the tank would remove all three. That loop is not built, and the remaining spread is given in
crossings_osc.md.

The divider outputs first kept their 50 µA at tt. The mmd bench at slow then counted no divider period at all, because
the new reference gives 42.9 µA there where the beta multiplier gave 59.7 µA, and the cells' clocked pairs are too
slow at ss and 125 °C with less. The same deck with the beta multiplier's currents put back divided again (scratch
run). The divider and retime outputs were raised to 60 µA at tt, which is 51.4 µA at slow, and the mmd bench then gave
no count error at slow and fast (mmd bench, schematic, commit 00e7c03, which gave 12.8 mW for the divider at slow and
20.5 mW at fast). Their swings rise by a fifth at tt, and the divider takes about a fifth more power.

The outputs at the five points are listed below, each driving a diode-connected 4 µm by 0.26 µm NMOS as in the
oscillator. The figures come from a scratch run of the bias netlist alone (/tmp, not in CI, schematic, commit
00e7c03). The vdd / 4 outputs are timed from en to 90 % of their settled value, and the beta multiplier's from en to
45 µA.

| Point                                   | ib_vco (µA) | ib_div1 (µA) | ib_vcomp (µA) | Supply (µA) | en to 90 %, ib_vco (ns) | en to 45 µA, ib_vcomp (ns) |
|-----------------------------------------|-------------|--------------|---------------|-------------|-------------------------|----------------------------|
| tt                                      | 50.1        | 60.1         | 50.9          | 601         | 130                     | 99                         |
| slow                                    | 42.9        | 51.4         | 59.7          | 568         | 155                     | 104                        |
| fast                                    | 59.0        | 70.7         | 48.0          | 667         | 107                     | 91                         |
| ss, 1.14 V, -40 °C, passives wcs        | 43.0        | 51.6         | 32.3          | 477         | 155                     | never                      |
| ff, 1.14 V, 125 °C, passives bcs        | 53.3        | 63.9         | 82.7          | 734         | 117                     | 72                         |

The beta multiplier's outputs reach 45 µA faster than before (section 2) because only three outputs load its gate line
now. At the cold crossing they settle at 32.3 µA, which is the beta multiplier's own spread and concerns the
comparator, the output buffer and the corrector. The bias takes 0.72 mW at tt, 0.12 mW over its 0.6 mW budget.
