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
ref_clk ---> [APB registers, sequencer, band search, lock detector, icp table]  (pll_ctrl, ref_clk domain)
[BIAS] feeds every analog block; [PUMP_REF] sets the pump current as k vdd / R
```

## 2 Results

The table below holds the figures of `.ci/run` in a fresh clone of commit f9d4bdd with an empty HOME and nothing
beside it. The run took 66 minutes on 8 cores with nothing else running (3971 s, of which 2760 s for the rows and
1126 s for the three planted faults, all of which were caught) and ended SIGNOFF FAIL on two items that the commits
after it mend: the loop bench at fast stopped at the operating point of its first transistor run, and vbuf's least
clock swing at slow was 0.349 V against 0.35 V. Both mends are listed below the table with the runs that checked
them. Every transistor figure comes from the schematic
netlists with estimated wire loads (no block is drawn yet), and every model figure from the phase-domain model fed by
block simulations that the same bench ran at that corner. The source column says which.

| Bench and figure                                            | Source    | Limit        | tt      | slow    | fast    |
|-------------------------------------------------------------|-----------|--------------|---------|---------|---------|
| vco: lowest frequency, 0.3 to 0.9 V (GHz)                    | schematic | ≤ 2.925      | 2.750   | 2.635   | 2.882   |
| vco: highest frequency, 0.3 to 0.9 V (GHz)                   | schematic | ≥ 3.075      | 3.264   | 3.128   | 3.411   |
| vco: least overlap of adjacent bands (%)                     | schematic | ≥ 30         | 60.6    | 42.4    | 82.3    |
| vco: least overlap inside vcomp's window, less its offset (%) | schematic | ≥ 10         | 29.5    | 10.6    | 49.1    |
| vco: vbuf's least divider-clock swing, each side (V)          | schematic | ≥ 0.35       | 0.451   | 0.349   | 0.499   |
| vco: capacitance on vtune at 0.6 V (fF)                       | schematic |              | 410     | 391     | 443     |
| pump: reference spur, worst of 0.35, 0.6 and 0.85 V (dBc)     | schematic | ≤ -40        | -57.3   | -62.5   | -52.1   |
| pump: reference spur, 10 mismatch samples (dBc)               | schematic | ≤ -40        |         | -62.2 worst |     |
| pump: least static offset with the bleed (ps)                 | schematic | ≥ 700        | 938     | 931     | 947     |
| dcc: duty cycle after correction (%)                          | schematic | 48 to 52     | 50.39   | 50.56   | 50.17   |
| dcc: duty cycle, 10 mismatch samples (%)                      | schematic | 48 to 52     |         | 50.26 to 51.08 |  |
| dcc: duty cycle at ss, 1.14 V, -40 °C, 0.35 V drive (%)       | schematic | 48 to 52     |         | 50.42   |         |
| lf: C1 after a 50 ns force from 0 V (mV from vdd / 2)         | schematic | ≤ 25         | 2.9     | 3.8     | 3.4     |
| mmd: count errors at 3.075 GHz, p 0111 and 1000               | schematic | 0            |         | 0       | 0       |
| mmd: time from a change of p to the next read (ns)            | schematic | ≥ 0          |         | 4.87    | 5.13    |
| power: whole deck in lock at 3.0 GHz (mW)                     | schematic | ≤ 90         | 32.3    |         |         |
| model: lock from cold start to 10 ppm, worst case (µs)        | model     | ≤ 10         | 7.14    | 8.01    | 7.16    |
| model: least loop bandwidth over every band (MHz)             | model     | ≥ 0.7        | 0.849   | 0.745   | 0.862   |
| model: greatest loop bandwidth over every band (MHz)          | model     | ≤ 1.3        | 1.077   | 0.999   | 1.281   |
| model: closed-loop -3 dB bandwidth (MHz)                      | model     |              | 1.30 to 1.74 | 1.14 to 1.64 | 1.29 to 2.09 |
| model: least phase margin (°)                                 | model     | ≥ 55         | 63.3    | 63.1    | 62.8    |
| model: jitter 10 kHz to 40 MHz, estimate (ps rms)             | model     | ≤ 1.5        | 1.16    | 1.28    | 1.19    |
| model: worst fractional spur, stretch row (dBc)               | model     | ≤ -45        | -60.1   | -61.9   | -58.4   |
| loop: lock error, quantization phase removed (ps)             | schematic | ≤ 20         | 1.6     | 1.6     | see below |
| loop: divider count errors, ten cycles on transistors         | schematic | 0            | 0 of 8  | 0 of 8  | see below |
| loop: cycles whose pump charge has the wrong sign             | schematic | 0            | 0 of 7  | 0 of 7  | see below |
| loop: co-simulation time reversals, settling and ten-cycle runs | schematic |            | 0, 0    | 0, 0    | see below |
| loop: starts at 2.925 and 3.075 GHz that fail                 | schematic | 0            | 0       | 0       | see below |
| loop: settling time, model against transistors (%)            | both      | ≤ 20         | 8.1     | 7.7     | see below |
| loop: overshoot, model against transistors (%)                | both      | ≤ 20         | 2.7     | 0.1     | see below |
| logic: failed cases of 22, unknown outputs, modulator mismatches | model  | 0            | 0, 0, 0 |         |         |

The two items that failed in that run stand as follows. The loop bench at fast stopped at the operating point of its
first open-loop run (band 10, vtune 0.541 V, "Timestep too small ... trouble with xip.x_vco.xq1") under KLU, and a copy
of the same deck found its operating point under Sparse, while a tt deck failed under Sparse and passed under KLU. A
deck whose operating point fails is now run once more with the other solver, and the bench prints the count
(solver_retries, commit 03b73f3). That retry was not run through the whole loop bench before this release. vbuf's
least swing at slow stays at 0.349 V and stands in `signoff/pending`: a swing target of 0.42 vdd gave 0.361 V, but the
loop bench's transistor start at tt then stopped in ngspice with no message, so the target is back at 0.40 vdd
(doc/notes/vco_vbuf_swing.md).

The loop bench runs in its two-run form at every corner, because the whole transistor deck takes 5.2 to 7.1
processor seconds a nanosecond (`make loop-timing`, recorded in `benches/loop_timing.txt` from the first loop's
cells). The settling run keeps the bias, pump reference, detector, pump, filter and window comparator on transistors
and replaces the oscillator and divider with a model fitted to open-loop transistor runs at the same corner. Its
length is 1.5 times the model's settling time at that corner (2.48 µs at tt). Ten reference cycles on transistors
alone, started in lock with the same phase step, give the count and the sign, with the modulator running in d_cosim
in both runs. Its presets (band, vtune, pump code, the varactors' share) come from the block measurements of the same
run. The processor time of each bench run is printed at the end of `make test`. In that run the loop bench took 1572
processor seconds at tt and the model bench 577.

Figure 1 shows the settling run at tt with the model's response to the same step, figure 2 the tuning curves at tt,
and figure 3 the phase noise at tt by source, an estimate from the oscillator's impulse sensitivity and the devices'
noise by .noise, shaped by the model's loop. All three are drawn from the run folders of the same CI run
(`benches/plot_lock.py`, `benches/plot_tuning.py`, `benches/plot_noise.py`). `make run` and `make plots` draw them
again from fresh runs.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source](doc/phase_noise.png)

## 3 Use

Two commands serve the project. Both need the tools listed in section 5.

| Command     | What it does |
|-------------|--------------|
| `make run`  | Runs the locked loop at the typical corner through the sign-off command and draws its lock transient, with the model's curve, in `doc/lock_transient.png`. It draws the plot whenever the bench left its settling run, whatever rows are still open, and fails when a simulation fails. |
| `make test` | Builds the netlists and the modulator model, runs the measurement tests, then `signoff run signoff/nermash.toml` whole, and prints each bench run's processor time and `signoff/pending`. |

Benches can be run one at a time while designing, for example `make vco CORNER=slow`, which calls
`signoff sim signoff/nermash.toml vco --corner slow`. `make model` runs the phase-domain model with its block
measurements, `make logic` the control logic's bench, and `make plots` draws the tuning curves and the phase noise.
`benches/icp_table.py` writes the pump table's reset codes in `rtl/nermash_pkg.sv` from the model bench's tt
parameters.

## 4 Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does
not contain. It runs every bench of `signoff/nermash.toml` at the typical, slow and fast corners and holds each
figure to the limits of the specification, which are locked in `signoff/nermash.limits.toml`. Only `SIGNOFF PASS` on
its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each
item with its reason. That file also lists every part of the specification not built yet.

## 5 Tools

ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with NumPy, pytest, Matplotlib and cocotb, and the `signoff` command. `.ci/run` installs the Python packages and checks
for the rest.

## 6 Layout of the repository

The folders of the repository are listed below.

| Path                 | Contents |
|----------------------|----------|
| `cells/`             | Leaf cells as xschem schematics, each size with its reason |
| `spice/`             | Hand-written levels above the cells (`mmd`, `nermash_analog`, `modulator`), the coil model and behavioural stand-ins |
| `rtl/`               | Control logic (`pll_ctrl` and its parts, `nermash_pkg`), modulator (`mash111`), divider control (`divctl`), the top `nermash_logic` and the d_cosim wrapper |
| `benches/`           | One bench a file, run by `signoff`; `loop.py` serves the model and loop benches, and `benches/logic/` holds the cocotb cases |
| `nermash/`           | The phase-domain model, the phase-noise arithmetic, the measurements used by the benches, and a bit-exact copy of the modulator |
| `tests/`             | pytest tests of the model and the measurements; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `doc/`               | Design review, control logic, design notes (one a failure or a block, with the crossings in `doc/notes/crossings.md`) |

## 7 Known limits of this release

The items below are measured or seen in the runs named and are not yet mended. Every row of the specification that
is not met or not built is in `signoff/pending`.

| Item | Seen in |
|------|---------|
| The solver retry of the loop bench (commit 03b73f3) was not checked by a whole loop run before this release, and `make run` last drew its plot in a fresh clone of commit 865982e; in a fresh clone of 03b73f3, with vbuf at 0.42 vdd, it failed at the transistor start at tt. | README section 2, doc/notes/loop.md |
| vbuf's least divider-clock swing at slow is 0.349 V, 1 mV under its row. | signoff/pending |
| The whole CI run took 66 minutes against the 45 aimed at. The sign-off command starts the loop bench after the benches whose rows come first in the locked limits (the pump's ten mismatch samples take about 7 processor minutes each), the loop bench then needs about 25 minutes at each corner, and the faults rerun the model and pump benches at every corner. | CI run of commit f9d4bdd |
| The tank swing moves by -31 % at slow, +40 % at fast and -33 % at ss, 1.14 V, -40 °C against tt, outside the ±25 % aimed at, because the coil is not rppd. An amplitude loop on the tank is not built. | doc/notes/crossings_osc.md |
| At ss, 1.14 V, -40 °C the oscillator's gain falls to 9 to 33 MHz/V between 0.85 and 0.9 V. | doc/notes/crossings_osc.md |
| The lowest frequency at fast is 1.49 % below 2.925 GHz, short of the 1.5 % aimed at for a drawn tank. | doc/notes/vco_corner_coverage.md |
| The bandwidth margins are thin: 0.745 MHz at slow against 0.7 and 1.281 MHz at fast against 1.3, because Kvco and Icp R1 move together over the corners and the table follows the output frequency only. | model bench |
| The pump's leak fitted in the loop (38 µS at fast) is larger than the pulsed bench's (22 µS). | doc/notes/model.md |
| The detector's reset delay is 128 ps at fast, below the planned 150 ps. | doc/notes/pfd.md |
| The divider counts at 3.1 GHz at slow and fails at 3.15 GHz, under 3 % of margin on the schematic. | doc/notes/crossings_divider.md |
| The flow of the logic and the layout of div23_first are not built. | signoff/pending |
