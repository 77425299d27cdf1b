# Loop filter preset

## 1 Design

The filter is C2 (2.6 pF) on cp_out, R1 (12.5 k) in series with C1 (63 pF, twelve MIM plates of 5.25 pF), R3 (20 k) from
cp_out to vtune and C3 on vtune. The drawn C3 is 0.105 pF with 15 fF of wire to the oscillator, because the varactors
add 0.38 pF at 0.6 V (vco bench, tt). The pump bench measures 0.52, 0.39 and 0.27 pF of varactor at 0.35, 0.6 and 0.85 V
(tt, schematic), so C3 in total runs from 0.39 to 0.64 pF. At 0.64 pF the design point of pump.md crosses at 0.99 MHz
with 59.0° of margin, and 56.4° at 1.3 times the loop gain (model, the expression of pump.md). The preset is a divider
of two 180 Ω rppd halves on C1's top plate, connected to vdd and vss by switches that conduct only while force is high,
and a transmission gate from C1's top plate to cp_out.

## 2 Failures

Two faults were found in the first preset, which had 230 Ω halves, 60 µm and 20 µm switches and one small inverter
for the PMOS gate.

- The time constant of C1 was 11.5 ns at the slow corner, which is 183 Ω in total against the 150 Ω allowed.
- C1 rose by 20 mV after force fell, which put the preset 20 mV above vdd / 2.

## 3 Causes and fixes

The divider halves were lowered to 180 Ω and the switches widened to 90 µm (PMOS) and 30 µm (NMOS). The rise after
release came from the slow edge of the small inverter on the large PMOS gate. The NMOS switch turned off first, and
the PMOS half pulled C1 toward vdd for a few hundred picoseconds with about 3 mA. The gates are now driven by two
sg13g2_inv_4 in series, and the NMOS gate follows the PMOS gate, so the short overlap pulls C1 down by a few
millivolts instead. The results of a 50 ns force from 0 V, with 0.25 pF standing in for the varactors, are listed
below.

| Corner | Time constant of C1 (ns) | C1 at release (V) | C1 after release (V) | vdd / 2 (V) | Supply during force (mA) |
|--------|--------------------------|-------------------|----------------------|-------------|--------------------------|
| tt     | 6.8                      | 0.597             | 0.593                | 0.600       | 3.0                      |
| slow   | 8.5                      | 0.566             | 0.561                | 0.570       | 2.5                      |
| fast   | 5.3                      | 0.633             | 0.630                | 0.630       | 3.5                      |

Note that vtune lags C1 by R3 C3 and reaches only 0.53 V at the slow corner when force ends. It follows C1 within
the next 50 ns, because C1 holds almost all of the charge.

The lf bench no longer uses a fixed capacitor for the varactors. It loads vtune with the oscillator cell held off,
whose tank sits at vdd as the coil holds it in DC, so the load follows the cell and the corner. With that load the bench
gives lf_preset of 2.9 mV and lf_release of 7.6 mV at tt, and crossings_pump.md lists both rows at the other corners
and crossings. Because lf_release can fall below 1 mV (0.39 mV at fast), the bench's entry lists both figures in
as_printed, so that the sign-off command does not take them for a value in the wrong unit.
