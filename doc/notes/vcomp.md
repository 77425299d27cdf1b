# Window comparator gain at the upper threshold

## 1 Design

An rppd divider of 29 k, 42 k and 29 k sets 0.71 vdd and 0.29 vdd. The upper threshold is compared by an NMOS pair
and the lower one by a PMOS pair, so each pair works near its own input level. Both are five-transistor amplifiers
with 20 µA tails mirrored from the 50 µA on ibias. Inverters follow the amplifiers, and two sg13g2_dfrbp_1 sample
them on the rising edge of ref_clk. en low opens the ibias input, removes the divider current and clears both flags.

## 2 Failure

At the slow corner hi never rose, even with vtune at 1.0 V. At tt the amplifier gain was about 7 and the threshold
was 17 mV high.

## 3 Cause

The first upper amplifier had a wide pair (4 µm by 0.5 µm) and narrow PMOS loads (2 µm by 1 µm). With the inputs at
0.85 V the tail sat at 0.43 V, the loads held the output at 0.51 V, and the pair was left 80 mV of drain voltage, so
it ran in triode.

## 4 Fix

The pair was made 1 µm by 1 µm and the loads 8 µm by 0.5 µm. The gate voltage of the pair rises, the tail falls to
about 0.3 V, and the loads' lower gate voltage lifts the output to about 0.7 V, which leaves the pair in saturation.
The thresholds, measured as vtune ramps at 0.2 mV/ns through 20 k and 0.5 pF and averaged over a rising and a falling
ramp, are listed below. Each ramp alone differs from the average by 3 mV, which is the lag of the source and one
sample of the clock.

| Corner | Upper (V) | Error (mV) | Lower (V) | Error (mV) | Supply (µA) |
|--------|-----------|------------|-----------|------------|-------------|
| tt     | 0.844     | -8.0       | 0.353     | +4.8       | 109         |
| slow   | 0.802     | -7.8       | 0.334     | +3.0       | 105         |
| fast   | 0.884     | -10.6      | 0.373     | +7.4       | 113         |
