# Output buffer and corrector at the crossings

## 1 Runs

The dcc bench was run once at each crossing of the specified ranges, outside CI, with the cells of commit 83ebe75 on
the schematics with estimated wire loads. The slow-and-cold point is the slow corner at -40 °C, and the
fast-and-hot point is the fast corner at 1.14 V and 125 °C, so the passives stay at the corner's own models. A third
run drives outbuf at vbuf's design minimum of 0.35 V per side from the bench's stand-in for vbuf. The commands are
listed below.

| Point                           | Command |
|---------------------------------|---------|
| ss, 1.14 V, -40 °C              | `signoff sim signoff/nermash.toml dcc --corner slow --at temp=-40 --samples 0` |
| ff, 1.14 V, 125 °C              | `signoff sim signoff/nermash.toml dcc --corner fast --at vdd=1.14 --at temp=125 --samples 0` |
| ss, 1.14 V, -40 °C, 0.35 V drive | `signoff sim signoff/nermash.toml dcc --corner slow --at temp=-40 --at out_swing=0.36 --samples 0` |

The stand-in's 0.36 V open-circuit swing gives 0.349 V at out_p under outbuf's load.

## 2 Results

The table below holds the three corners of the duty_cycle row beside the crossings, all from the same commit. The
current is dcc_mw divided by the supply, and covers outbuf and dcc together.

| Point                            | duty_pct | duty_open_pct | drift_pct | settle_periods | Current (mA) | out_swing_v |
|----------------------------------|----------|---------------|-----------|----------------|--------------|-------------|
| tt                               | 50.38    | 48.00         | -0.008    | 330            | 1.51         | 0.400       |
| slow                             | 50.56    | 51.74         | -0.007    | 280            | 1.32         | 0.353       |
| fast                             | 50.16    | 45.37         | -0.001    | 231            | 1.68         | 0.422       |
| ss, 1.14 V, -40 °C               | 50.46    | 36.01         | 0.021     | 241            | 1.22         | 0.392       |
| ff, 1.14 V, 125 °C               | 50.54    | 52.33         | -0.043    | 691            | 1.59         | 0.341       |
| ss, 1.14 V, -40 °C, 0.35 V drive | 50.42    | 49.28         | 0.000     | 391            | 1.15         | 0.349       |

Every point holds 48 to 52 % after correction, and clk_out toggles at every point with the corrector off.

## 3 Failures

With the cells of commit d199875 (a starved stage of four units and an 8 pF integrator), clk_out did not toggle at
ss, 1.14 V and -40 °C with the corrector off, and with the 0.35 V drive the loop did not settle at all. It cycled
between 31 and 77 % and lost pulses of clk_out. The starved stage's edges were too slow at that crossing, so the
inverters behind it widened every duty error by about 3.5 times. The stage now has eight units, and the integrator
is 4 pF. doc/notes/dcc.md gives the cause and the fix in full.

The loop's gain still varies by about 28 times between the crossings. The duty cycle's slope against vthr is
1.08 % per mV at ss, 1.14 V and -40 °C with the 0.35 V drive, where the loop rings with a period of about 57 ns and
settles in 391 periods. At ff, 1.14 V and 125 °C it is 0.038 % per mV, where the figure still moves by -0.043 % over
the last 150 periods. An exponential fitted to the last 160 ns of that run has a time constant of about 180 ns and
leaves the measured figure about 0.13 % above its final value. Neither point is a row, and both are listed here and
not mended. A mismatch sample far from 50 % at the hot crossing would need more than the bench's 1500
periods to settle.

vbuf gave 0.341 V per side at out_p at ff, 1.14 V and 125 °C in this bench, below its 0.35 V design minimum. outbuf
still toggles there, and the 0.35 V run at the cold crossing shows that outbuf works at that minimum.
