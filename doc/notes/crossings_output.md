# Output buffer and corrector at the crossings

## 1 Runs

The dcc bench was run once at each crossing of the specified ranges, outside CI, with the cells of commit d995ff4 on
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
| tt                               | 50.38    | 48.40         | -0.012    | 300            | 1.52         | 0.486       |
| slow                             | 50.56    | 52.65         | -0.012    | 470            | 1.33         | 0.449       |
| fast                             | 50.15    | 45.48         | -0.042    | 221            | 1.68         | 0.506       |
| ss, 1.14 V, -40 °C               | 50.48    | 34.22         | 0.000     | 250            | 1.26         | 0.476       |
| ff, 1.14 V, 125 °C               | 50.56    | 52.57         | -0.042    | 741            | 1.58         | 0.447       |
| ss, 1.14 V, -40 °C, 0.35 V drive | 50.42    | 49.28         | 0.000     | 391            | 1.15         | 0.349       |

Every point holds 48 to 52 % after correction, and clk_out toggles at every point with the corrector off.

The three corners and the two crossings with vbuf were run again at commit 49ca441, whose vbuf has a wider input pair.
duty_pct moved by 0.02 % at most, duty_open_pct by 0.26 %, and settle_periods by 10 periods at most.

## 3 Failures

With the cells of commit d199875 (a starved stage of four units and an 8 pF integrator), clk_out did not toggle at ss,
1.14 V and -40 °C with the corrector off, and with the stand-in at about 0.36 V per side the loop did not settle at
all. It cycled between 31 and 77 % and lost pulses of clk_out. The starved stage's edges were too slow at that
crossing, so the inverters behind it widened every duty error by about 3.5 times. The stage now has eight units, and
the integrator is 4 pF. doc/notes/dcc.md gives the cause and the fix in full.

The loop's gain still varies by about 28 times between the crossings. The duty cycle's slope against vthr is 1.08 %
per mV at ss, 1.14 V and -40 °C with the 0.35 V drive, where the loop rings with a period of about 57 ns and settles
in 391 periods. At ff, 1.14 V and 125 °C it is 0.039 % per mV, where the figure still moves by -0.042 % over the last
150 periods. An exponential fitted to the duty cycle of 20 ns windows from 380 to 560 ns of that run has a time
constant of about 210 ns and leaves the measured figure about 0.17 % above its final value. A mismatch sample far from
50 % at that crossing would need more than the 1500 periods that the bench then ran to settle, and the bench now
runs 1200 (doc/notes/ci_time_dcc.md), so such a run would read further from its final value. Neither point is a
row, and both are listed here and not mended.
