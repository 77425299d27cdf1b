# Loop filter preset

## 1 Design

The filter is C2 (2.6 pF) on cp_out, R1 (12.5 k) in series with C1 (63 pF, twelve MIM plates of 5.25 pF), R3 (20 k) from
cp_out to vtune and C3 on vtune. The drawn C3 is 0.105 pF with 15 fF of wire to the oscillator, because the varactors
add 0.38 pF at 0.6 V (vco bench, tt). The pump bench measures 0.52, 0.39 and 0.27 pF of varactor at 0.35, 0.6 and 0.85 V
(tt, schematic), so C3 in total runs from 0.39 to 0.64 pF. At 0.64 pF the design point of pump.md crosses at 0.99 MHz
with 59.0° of margin, and 56.4° at 1.3 times the loop gain (model, the expression of pump.md). The preset is a divider
of two 180 Ω rppd halves on C1's top plate, connected to vdd and vss by stacked switches that conduct only while force
is high, and a transmission gate from C1's top plate to cp_out. While force is low, the middle node of each stack is
held at the opposite rail, so that no switch leaks into the plate (section 4).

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

## 4 Leak into C1's top plate

The single switch MF0 (LV PMOS, 90 µm by 0.13 µm) from vdd to the divider held its gate at vdd while idle, with vdd
less the plate's voltage across it. Its subthreshold current at ff and 125 °C flowed into the plate, less the smaller
current of MF1 to vss. In lock that current leaves through R1, so the plate sits I R1 above vtune and the pump must
supply it.

Each switch is now a pair in series with twice the width, so that the path keeps about its former resistance at every
corner. While force is low, MH0 holds the middle node of the PMOS pair at vss and MH1 holds that of the NMOS pair at
vdd. The inner device then has its gate about vdd / 2 beyond its plate side, so its channel is cut off, and the outer
device leaks into the holding device instead of the plate. What remains is the junction of MF0B's plate-side
diffusion to its well at vdd. The stacked gates are four times those of the single switches. With the former inv_4
drivers the NMOS half turned off late enough to pull C1 down, and lf_release read 25.6 mV at ss, 1.14 V and -40 °C
(lf bench, schematic, an uncommitted version with inv_4). The two drivers are therefore sg13g2_inv_16.

A longer single switch was not used. In a scratch operating point at ff, 1.14 V and 125 °C with the drain at
0.45 V (schematic devices, not in CI), an LV PMOS of 346 µm by 0.5 µm, about the resistance of MF0, still leaked
394 nA against MF0's 711 nA, and an LV NMOS leaked more at 0.5 µm than at 0.13 µm.

The lf bench measures the leak in its own run, on two more copies of the cell with force low and every filter node
held at 0.45 and at 0.75 V, as the model stage holds them, and prints it also at vdd / 2 as the model reads it. The
current into the plate is listed below, from `signoff sim signoff/nermash.toml lf` with `--samples 0` at each point
(schematic). The runs before the change used the deck of commit 40fb34d on the schematic of commit 4e8c0ee, and
the runs after it used commit 40fb34d.

| Point                     | Before, 0.45 V (nA) | Before, 0.75 V (nA) | Before, vdd / 2 (nA) | After, 0.45 V (nA) | After, 0.75 V (nA) | After, vdd / 2 (nA) |
|---------------------------|---------------------|---------------------|----------------------|--------------------|--------------------|---------------------|
| fast (ff, 1.26 V, -40 °C) | 0.61                | 0.32                | 0.44                 | 0.15               | 0.05               | 0.09                |
| ff, 1.14 V, 125 °C        | 555.9               | 352.7               | 474.6                | 15.1               | 8.6                | 12.5                |
| ff, 1.26 V, 125 °C        | 622.2               | 407.8               | 493.5                | 17.7               | 11.2               | 13.8                |
| slow (ss, 1.14 V, 125 °C) | 18.9                | 10.4                | 15.5                 | 12.6               | 7.3                | 10.5                |

The preset rows at the same runs are listed below (lf_preset and lf_release, each at most 25 mV).

| Point                  | lf_preset before (mV) | lf_preset after (mV) | lf_release before (mV) | lf_release after (mV) |
|------------------------|-----------------------|----------------------|------------------------|-----------------------|
| tt                     | 2.96                  | 3.21                 | 7.64                   | 6.69                  |
| slow                   | 3.85                  | 4.36                 | 9.30                   | 8.37                  |
| fast                   | 3.37                  | 3.21                 | 0.45                   | 0.60                  |
| ss, 1.14 V, -40 °C     | 7.17                  | 7.55                 | 14.08                  | 13.02                 |
| ff, 1.14 V, 125 °C     | 10.34                 | 10.00                | 8.75                   | 7.39                  |
| ff, 1.26 V, 125 °C     | 10.10                 | 9.81                 | 9.36                   | 7.87                  |

The bench also prints the leak into cp_out (cp_leak_low_na, cp_leak_high_na), which comes from the junctions of the
transmission gate and stays below 1 nA at every point. Note that the holding devices carry the outer switches' leak
from vdd to vss, so the idle cell draws about 3 µA at ff, 1.26 V and 125 °C (scratch operating point, not in CI).
