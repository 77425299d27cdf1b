# nermash

nermash is a 3 GHz fractional-N clock synthesizer IP for the IHP SG13G2 process. It multiplies a 125 MHz reference to
an output between 2.925 and 3.075 GHz (ratios 23.4 to 24.6) with a charge-pump PLL whose divider is steered by a
pipelined MASH 1-1-1 delta-sigma modulator with digital noise cancellation. The oscillator is an HBT LC pair with a
four-bit capacitor bank, the divider is a chain of four CML 2/3 cells, and the CMOS output is held at 50 % duty by an
analog loop. The supply is 1.2 V ±5 % and the junction range is -40 to 125 °C.

## 1 Block diagram

```
ref_clk --->[PFD]--up/dn-->[CP, bleed]-->[LF]--vtune--+-->[VCO, 4-bit bank]-->[VBUF]--+-->[OUTBUF]--> clk_out
              ^               ^ icp[2:0], bleed_en,    +-->[VCOMP] hi lo               |       ^ vthr
              |                 vtune_force                                            |     [DCC]
           div_clk <--[CML to CMOS]<--[RETIME]<--[MMD, 4 x 2/3, ratio 16..31]<---------+
              |                                       ^ p[3:0]
              +---> [MASH 1-1-1] ---> p = n_int + u - 16        (logic, div_clk domain)
[BIAS] feeds every analog block; [PUMP_REF] sets the pump current as k vdd / R
```

## 2 Results

The table below holds the figures of `.ci/run` in a fresh clone of commit 1259f48, whose `signoff run
signoff/nermash.toml` took 55 minutes on 8 cores and ended SIGNOFF OPEN. The circuits and benches have not changed
since. Every figure comes from the schematic netlists with estimated wire loads (no block is drawn yet), and the bench
that made it is named in the first column. Rows that need the phase-domain model or the control logic are not
measured yet and are listed in `signoff/pending`.

| Bench and figure                         | Limit        | tt      | slow    | fast    |
|------------------------------------------|--------------|---------|---------|---------|
| vco: lowest frequency, 0.3 to 0.9 V       | ≤ 2.925 GHz  | 2.767   | 2.650   | 2.902   |
| vco: highest frequency, 0.3 to 0.9 V      | ≥ 3.075 GHz  | 3.235   | 3.096   | 3.389   |
| vco: least overlap of adjacent bands      | ≥ 30 %       | 56.7    | 35.4    | 79.4    |
| vco: capacitance on vtune (fF)            |              | 384     | 362     | 423     |
| pump: reference spur, largest band gain   | ≤ -40 dBc    | -58.4   | -63.7   | -53.2   |
| pump: reference spur, 10 mismatch samples | ≤ -40 dBc    |         | -63.3 worst |     |
| pump: static offset with the bleed (ps)   |              | 1105    | 1105    | 1114    |
| dcc: duty cycle after correction          | 48 to 52 %   | 50.22   | 50.61   | 50.16   |
| dcc: duty cycle, 10 mismatch samples      | 48 to 52 %   |         | 49.64 to 51.10 |  |
| lf: C1 after a 50 ns force from 0 V (mV from vdd / 2) | ≤ 25 | 2.7 | 3.5     | 3.5     |
| mmd: count errors at 3.075 GHz, p 0111 and 1000 | 0      |         | 0       | 0       |
| power: whole deck in lock at 3.0 GHz      | ≤ 90 mW      | 27.1    |         |         |
| loop: lock error, quantization phase removed, settling run | ≤ 20 ps | 4.0 | 2.1 | 3.0 |
| loop: divider count errors, ten cycles on transistors | 0     | 0 of 8  | 0 of 8  | 0 of 8  |
| loop: cycles whose pump charge has the wrong sign     | 0     | 0 of 7  | 0 of 7  | 0 of 7  |
| loop: oscillator gain fitted near lock (MHz/V)        |       | 81.7    | 89.0    | 87.4    |
| loop: settled phase offset of the divider (ps)        |       | 1056    | 1123    | 1263    |

The loop bench runs in its two-run form at every corner, because the whole transistor deck takes 5.2 to 7.1
processor seconds a nanosecond (`make loop-timing`, recorded in `benches/loop_timing.txt`), which would be 2.5 to
3.3 hours for the settling time. The settling run keeps the bias, pump reference, detector, pump, filter and window
comparator on transistors and replaces the oscillator and divider with a model fitted to two open-loop transistor
runs at the same corner. Ten reference cycles on transistors alone, started in lock with the same phase step, give
the count and the sign, with the modulator running in d_cosim in both runs.

Figure 1 shows the settling run at tt from that run, drawn by `benches/plot_lock.py`, and figure 2 the tuning curves
at tt from the same run, drawn by `benches/plot_tuning.py`. `make run` and `make plots` make both files
again from fresh runs.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

## 3 Use

Two commands serve the project. Both need the tools listed in section 5.

| Command     | What it does |
|-------------|--------------|
| `make run`  | Runs the locked loop at the typical corner through the sign-off command and draws its lock transient in `doc/lock_transient.png`. |
| `make test` | Builds the netlists and the modulator model, runs the measurement tests, then `signoff run signoff/nermash.toml` whole, and prints `signoff/pending`. |

Benches can be run one at a time while designing, for example `make vco CORNER=slow`, which calls
`signoff sim signoff/nermash.toml vco --corner slow`.

## 4 Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does
not contain. It runs every bench of `signoff/nermash.toml` at the typical, slow and fast corners and holds each
figure to the limits of the specification, which are locked in `signoff/nermash.limits.toml`. Only `SIGNOFF PASS` on
its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each
item with its reason. That file also lists every part of the specification not built yet.

## 5 Tools

ngspice 45 with the XSPICE d_cosim model and Icarus Verilog, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy, pytest and Matplotlib, and the `signoff` command. `.ci/run` installs the Python packages and checks for
the rest.

## 6 Layout of the repository

| Path                 | Contents |
|----------------------|----------|
| `cells/`             | Leaf cells as xschem schematics, each size with its reason |
| `spice/`             | Hand-written levels above the cells (`mmd`, `nermash_analog`, `modulator`), the coil model and behavioural stand-ins |
| `rtl/`               | Modulator (`mash111`), divider control (`divctl`) and the d_cosim wrapper |
| `benches/`           | One bench a file, run by `signoff` |
| `nermash/`           | Measurements used by the benches, and a bit-exact copy of the modulator |
| `tests/`             | pytest tests of the measurements and the modulator; `tests/cases/` holds decks the project wrote |
| `doc/`               | Design review, control-logic rules and design notes |

## 7 Known limits of this release

The items below are measured or seen in the runs above and are not yet mended. Every row of the specification that
is not met or not built is in `signoff/pending`.

| Item | Seen in |
|------|---------|
| The oscillator gain is 78 MHz/V at band 7 and tt against the planned 64 MHz/V, so the pump table will have to scale Icp by band. | vco bench |
| The tank amplitude and the divider's swing follow the bias current. vbuf misses the CML swing at ss, 1.14 V and -40 °C, and the divider stops at 0.6 times its bias current. | doc/notes/vco_bias_crossings.md, doc/notes/mmd.md |
| The varactors put 0.38 pF on vtune, so the drawn C3 is 0.105 pF of the 0.5 pF in total. | vco bench, lf |
| The detector's reset delay is 120 ps at the fast corner, below the planned 150 ps. | doc/notes/pfd.md |
| The corner crossings (slow and cold, fast and hot at low supply) were run for a few blocks only. | doc/notes |
