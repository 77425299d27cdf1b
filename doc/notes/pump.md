# Pump bench run time and start

## 1 Bench

The bench runs the detector, pump_ref and pump in three copies with cp_out held at vdd / 2, each with div lagging ref
by its own delay (0.6, 1.0 and 1.4 ns). The delay at which the average output current is zero is the static offset,
and the slope of the average current against the delay, times the reference period, is the pump current. A second
run places div at that offset, loads the pump with the loop filter and a 0.25 pF MIM capacitor that stands in for the
varactors on vtune, and takes the reference-frequency amplitude of vtune over the last 8 of 24 periods. The spur is
20 log10(Kvco A1 / (2 f_ref)) with Kvco fixed at 64 MHz/V, which the bench prints beside it.

## 2 Failures

Two faults were met in the first version.

- With a 10 ps step limit and 200 ns of warm-up the offset run alone took 8 minutes at tt. The step limit set the
  number of time points (about 100 a nanosecond), and most of the time was spent in the device models.
- The filter started near 0 V although every node was given vdd / 2, because `tran ... uic` skips the operating
  point, so the nodes that were not listed started at zero and the filter charged from the supply for a microsecond.

## 3 Fixes

The step limit is 20 ps, which moves the offset by about 13 ps against 10 ps, and the warm-up is 64 ns. The run
starts without uic, so ngspice solves the operating point with the listed nodes held at vdd / 2. The whole bench
takes about 4 minutes at tt on one core.

## 4 Results

The bench's figures at code 3 with the bleed on are listed below. The spur uses the fixed Kvco of 64 MHz/V, not the
oscillator bench's value at each corner.

| Corner | ref_spur_dbc | Ripple at f_ref (mV) | offset_ps | icp_ua |
|--------|--------------|----------------------|-----------|--------|
| tt     | -61.9        | 3.14                 | 1105      | 197.7  |
| slow   | -66.1        | 1.94                 | 1105      | 165.5  |
| fast   | -57.4        | 5.26                 | 1114      | 242.2  |

Icp follows vdd / R of the rppd, so Icp R1 follows vdd alone and does not move with the resistor corner.
