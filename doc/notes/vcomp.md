# Window comparator

## 1 Design

An rppd divider of 29 k, 42 k and 29 k sets 0.71 vdd and 0.29 vdd. The upper threshold is compared by an NMOS pair and
the lower one by a PMOS pair, so each pair works near its own input level. Both are five-transistor amplifiers with 20
µA tails mirrored from the 50 µA on ibias. Inverters follow the amplifiers, and two sg13g2_dfrbp_1 sample them on the
rising edge of ref_clk. en low opens the ibias input, removes the divider current and clears both flags.

The thresholds follow vdd, so the window is 0.41 vdd wide. The vco bench measures both thresholds at every corner in
the same run as the tuning curves, and the model's band search takes them from there (vcomp_low_v, vcomp_high_v).

## 2 Gain at the upper threshold

At the slow corner hi never rose in the first cell, even with vtune at 1.0 V. At tt the amplifier gain was about 7 and
the threshold was 17 mV high. The upper pair was 4 µm by 0.5 µm with PMOS loads of 2 µm by 1 µm. With the inputs at
0.85 V the tail sat at 0.43 V, the loads held the output at 0.51 V, and the pair was left 80 mV of drain voltage, so
it ran in triode.

The pair was made 1 µm by 1 µm and the loads 8 µm by 0.5 µm. The gate voltage of the pair rises, the tail falls to
about 0.3 V, and the loads' lower gate voltage lifts the output to about 0.7 V, which leaves the pair in saturation.

## 3 Offset and the search window

A target frequency is reachable by the search only if some band holds vtune between the two thresholds. The row
vcomp_window_overlap therefore takes the least overlap of adjacent bands over vtune between the thresholds, each moved
inward by the comparator's offset, and it must be at least 10 % of a step at every corner. The vco bench measures the
thresholds on the cell itself (bias and vcomp from the same netlist) with vtune ramped at 2 mV/ns up and back down
through each threshold, behind 20 k and 0.5 pF. Each threshold is the mean of the two crossings of the amplifier's
inverter output (dh, dl), which removes the amplifier's delay. The offset is the largest shift of either threshold
over five mismatch samples with fixed seeds 1 to 5. For those runs the bench switches the kit's MOS, resistor,
capacitor and HBT sections to their mismatch versions and sets the seed, as the sign-off command does for its own
samples.

With the pairs of section 2 the first bench run at tt gave an upper threshold that moved by up to 16 mV over two
samples (schematic, seeds 1 and 2, scratch run of the bench's own decks). Every device of both amplifiers was then
given four times its gate area at the same W/L: the NMOS pairs and loads 2 µm by 2 µm, and the PMOS pairs and loads 16
µm by 1 µm. The thresholds at tt moved by less than 1 mV, and the offset halved. The results are listed below (vco
bench, schematic, commit 00e7c03).

| Corner | Lower (V) | Upper (V) | Largest offset, 5 samples (mV) | Least overlap inside the window (%) |
|--------|-----------|-----------|--------------------------------|-------------------------------------|
| tt     | 0.3537    | 0.8436    | 8.06                           | 29.5                                |
| slow   | 0.3352    | 0.7996    | 7.56                           | 10.6                                |
| fast   | 0.3736    | 0.8843    | 8.28                           | 49.1                                |

The offset comes from the upper comparator at every corner. The window overlap is least between bands 0 and 1 at tt
and slow, where the step is largest. Evening the bank's steps (vco_corner_coverage.md, section 4) raised it at tt from
26.1 % to 34.8 % and left 15.3 % at slow, and the larger step that the end margins need then took the slow figure to
10.6 %. That is the least margin of any oscillator row, so a change that shrinks the varactors' span against the step
or widens the offset must be checked against this row first.
