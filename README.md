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

The table below holds the figures of `.ci/run` in a fresh clone of commit bd2380c with an empty HOME on a machine of
8 cores (run V of doc/notes/ci_time.md), whose first 15 minutes shared the machine with the last loop run of
`make crossings`. It ended SIGNOFF OPEN, with only bandwidth_low_cold failing, which is listed in `signoff/pending`,
the three planted faults of the synthesizer caught, and SIGNOFF PASS for the drawn div23_first with its layout fault
caught. The run took 4395 s of wall time (73.3 minutes) and 22 072 processor seconds (367.9 minutes), of which the
flow bench of the control logic took 787 processor seconds. Run U, `.ci/run` on a fresh clone of commit 4344d20
before the pump's dummy node had its follower, on the same machine alone, took 4838 s and 24 788 processor seconds
(413.1 minutes); the follower adds a few devices to each pump and shortened no deck, and the benches whose decks
did not change took 0.84 to 0.99 of their run U time, so the difference is mostly the machine's
(doc/notes/ci_time.md section 14). Run O's faster
machine took 39.8 minutes and 243.9 processor minutes for commit 93e4f24. The source column says
where each figure comes from. "layout" is the drawn div23_first alone, extracted. "extracted cell" is a bench whose
netlist holds the extracted div23_first with every other cell from its schematic with estimated wire loads, and
the wires from div23_first to its next blocks at the level above (doc/notes/wire_loads.md). "schematic" is a bench
without div23_first, and "model" is the phase-domain model fed by block simulations that the same bench ran at that
corner. The extracted div23_first is Magic's capacitance-only netlist with its couplings under 0.1 fF lumped to vss
(doc/notes/layout_div23_first.md).

| Bench and figure                                                          | Source         | Limit    | tt      | slow    | fast    |
|---------------------------------------------------------------------------|----------------|----------|---------|---------|---------|
| div23_first: count errors at 3.075 GHz                                    | layout         | 0        | 0       | 0       | 0       |
| div23_first: highest clock with no error, stretch row (GHz)               | layout         | ≥ 3.4    | 4.0     | 3.3     | 4.0     |
| vco: lowest frequency, 0.3 to 0.9 V (GHz)                                 | extracted cell | ≤ 2.925  | 2.742   | 2.630   | 2.872   |
| vco: highest frequency, 0.3 to 0.9 V (GHz)                                | extracted cell | ≥ 3.075  | 3.250   | 3.120   | 3.397   |
| vco: least overlap of adjacent bands (%)                                  | extracted cell | ≥ 30     | 61.4    | 42.7    | 83.6    |
| vco: least overlap inside vcomp's window, less its offset (%)             | extracted cell | ≥ 10     | 30.16   | 10.71   | 49.53   |
| vco: vbuf's least divider-clock swing, each side (V)                      | extracted cell | ≥ 0.35   | 0.534   | 0.388   | 0.597   |
| pump: reference spur, worst of 0.35, 0.6 and 0.85 V (dBc)                 | schematic      | ≤ -40    | -59.8   | -64.9   | -54.0   |
| pump: reference spur, 10 mismatch samples (dBc)                           | schematic      | ≤ -40    |         | -64.5 worst |         |
| pump: least static offset with the bleed (ps)                             | schematic      | ≥ 700    | 1006    | 994     | 1012    |
| bleed: least static offset, offset sweep alone (ps)                       | schematic      | ≥ 700    | 1006    | 994     | 1012    |
| dcc: duty cycle after correction (%)                                      | schematic      | 48 to 52 | 50.34   | 50.69   | 50.08   |
| dcc: duty cycle, 10 mismatch samples (%)                                  | schematic      | 48 to 52 |         | 49.95 to 50.94 |         |
| dcc: duty cycle at ss, 1.14 V, -40 °C, 0.36 V drive (%)                   | schematic      | 48 to 52 |         | 50.47   |         |
| dcc: tail's margin above its saturation voltage (V)                       | schematic      |          | 0.201   | 0.121   | 0.287   |
| lf: C1 after a 50 ns force from 0 V (mV from vdd / 2)                     | schematic      | ≤ 25     | 3.2     | 4.4     | 3.2     |
| mmd: count errors, ratios 23 and 24 at 3.075 GHz and 20 and 28 at the top | extracted cell | 0        |         | 0       | 0       |
| mmd: time from a change of p to the next read (ns)                        | extracted cell | ≥ 0      |         | 3.83    | 3.74    |
| mmd: least read window of p over ratios 20 to 28 (ns)                     | extracted cell |          |         | 4.24    | 3.95    |
| mmd: oscillator's top, band 0 at 0.9 V (GHz)                              | extracted cell |          |         | 3.120   | 3.397   |
| power: whole deck in lock at 3.0 GHz (mW)                                 | extracted cell | ≤ 90     | 37.2    |         |         |
| model: lock from cold start to 10 ppm, worst case (µs)                    | model          | ≤ 10     | 7.49    | 8.09    | 6.32    |
| model: least loop bandwidth over every band (MHz)                         | model          | ≥ 0.7    | 0.804   | 0.712   | 0.824   |
| model: greatest loop bandwidth over every band (MHz)                      | model          | ≤ 1.3    | 1.054   | 0.953   | 1.222   |
| model: closed-loop -3 dB bandwidth (MHz)                                  | model          |          | 1.29 to 1.78 | 1.14 to 1.62 | 1.30 to 2.08 |
| model: least phase margin (°)                                             | model          | ≥ 55     | 59.2    | 59.5    | 58.7    |
| model: jitter 10 kHz to 40 MHz, estimate (ps rms)                         | model          | ≤ 1.5    | 0.83    | 0.84    | 0.91    |
| model: worst fractional spur, stretch row (dBc)                           | model          | ≤ -45    | -62.1   | -63.3   | -59.6   |
| loop: lock error, quantization phase removed (ps)                         | extracted cell | ≤ 20     | 2.8     | 2.1     | 2.3     |
| loop: divider count errors, ten cycles on transistors                     | extracted cell | 0        | 0       | 0       | 0       |
| loop: cycles whose pump charge has the wrong sign                         | extracted cell | 0        | 0       | 0       | 0       |
| loop: co-simulation time reversals, settling and ten-cycle runs           | extracted cell |          | 0, 0    | 0, 0    | 0, 0    |
| loop: starts at 2.925 and 3.075 GHz that fail                             | extracted cell | 0        | 0       | 0       | 0       |
| loop: start retries of the model stage and the transistor runs            | extracted cell |          | 2       | 2       | 0       |
| loop: settling time, model against transistors (%)                        | both           | ≤ 20     | 2.5     | 1.1     | 0.2     |
| loop: overshoot, model against transistors (%)                            | both           | ≤ 20     | 5.2     | 1.7     | 4.1     |
| logic: failed cases of 26, unknown outputs, modulator mismatches          | model          | 0        | 0, 0, 0 |         |         |
| flow: worst setup slack of the routed logic, slow and fast Liberty (ns)    | routed layout  | ≥ 0      |         | 0.207   | 1.993   |
| flow: worst hold slack of the routed logic, slow and fast Liberty (ns)     | routed layout  | ≥ 0      |         | 0.207   | 0.083   |
| flow: routing DRC, antenna, unrouted, slew, capacitance, fanout violations | routed layout  | 0        | 0       |         |         |
| flow: power of the routed logic, typical Liberty, div_clk 160 MHz (mW)     | routed layout  |          | 6.52    |         |         |
| power and routed logic together, the specification's power (mW)            | both           | ≤ 90     | 43.7    |         |         |

Two rows of the project hold the loop at the crossings of the ranges, each at one point of run V. At ss, wcs, 1.14 V
and -40 °C the model bench gives a least crossover of 0.490 MHz against at least 0.7 (bandwidth_low_cold, listed in
`signoff/pending`), a greatest of 0.915 MHz and a least phase margin of 60.5°. At ff, bcs, 1.14 V and 125 °C the loop
bench's settling and overshoot agree with the model within 1.0 and 5.7 % (model_settling_hot, model_overshoot_hot,
bench loop_hot). The other crossing figures are in doc/notes/crossings.md section 4.

The loop bench runs in its two-run form at every corner, because the whole transistor deck takes 2.1 to 4.0
processor seconds a nanosecond (`make loop-timing`, recorded in `benches/loop_timing.txt`), which would be 88 to 166
minutes for the settling run. The settling run keeps the bias, pump reference, detector, pump, filter and window
comparator on transistors, and replaces the oscillator and divider with a model fitted to open-loop transistor runs
at the same corner. Its length is 1.5 times the model's settling time at that corner (2.39 µs at tt, 2.78 µs at slow, 2.10 µs at
fast in run V). Ten reference cycles on transistors alone, started in lock with the same phase step, give the count
and the sign, with the modulator running in d_cosim in both runs. Its presets (band, vtune, pump code, the varactors'
share) come from the block measurements of the same run. A transistor run that fails at its start is run again on
the next rung of its kind's ladder (`nermash/bench.py`: the next solver of a fixed list for the whole loop, gmin
stepping after source stepping for the detector and pump decks, the next tank offset for the oscillator, and Sparse
alone for every noise deck), and every bench prints its count (start_retries). Every deck that holds the transistor
oscillator starts the operating point with the HBTs' thermal nodes at no temperature rise (doc/notes/loop_extracted_cell.md). The block measurements (at most five
at a time, the tuning run and the pulsed pump each split in two decks), the two starts with the fit run, and then
the settling run beside the ten cycles each run as separate ngspice processes, one thread each and at most three at
a time, each in its own folder and with its own processor time (doc/notes/ci_time_loop.md,
doc/notes/ci_time_model.md). The processor time of each bench run is printed at the end of `make test`. In run V
the loop bench took 2258, 2155 and 2671 processor seconds at tt, slow and fast, of which its settling runs took
1045, 1075 and 982, and the model bench took 465, 422 and 477. The settling run takes the first fit run's
oscillator, and a second fit run, where the first lies more than 2 MHz off (at fast), serves the ten cycles alone.

The control logic (doc/control_logic.rst) is taken through the stock OpenROAD-flow-scripts flow by `flow/run` and
timed at the kit's slow Liberty (1.08 V, 125 °C, div_clk at 6.25 ns) and fast Liberty (6.0 ns) with a 5 % derate. In
run V it held 2990 cells in 49 575 µm² and drew 6.52 mW at the typical Liberty with the activity of the logic bench's
lock case on the routed netlist. Its floorplan, constraints, worst paths and power are in doc/logic_flow.rst.

Figure 1 shows the settling run at tt with the model's response to the same step, figure 2 the tuning curves at tt,
and figure 3 the phase noise at tt by source, an estimate from the oscillator's impulse sensitivity and the devices'
noise by .noise, shaped by the model's loop. Figure 1 is drawn from the loop bench at tt of run V
(`benches/plot_lock.py`), figure 2 from the vco bench at tt of CI run T, whose figures runs U and V repeated
(`benches/plot_tuning.py`), and figure 3 (`benches/plot_noise.py`) from the model bench at tt of commit 33a782e,
whose figures run V repeated (0.83 ps), with the pump's noise counted by branch (doc/notes/jitter.md). `make run` and `make plots` draw them again from fresh runs.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source](doc/phase_noise.png)

## 3 Use

Two commands serve the project, and they are the whole set-up on a fresh clone. Both need the tools listed in
section 5; each installs the Python packages of `requirements.txt` itself the first time, behind the stamp
`build/requirements.stamp` (`make packages`).

| Command     | What it does |
|-------------|--------------|
| `make run`  | Runs the locked loop at the typical corner through the sign-off command and draws its lock transient, with the model's curve, in `doc/lock_transient.png`. It draws the plot whenever the bench left its settling run, whatever rows are still open, and fails when a simulation fails. |
| `make test` | Builds the netlists, the layout of div23_first and the modulator model, runs the measurement tests, then `signoff run` whole on `signoff/div23_first.toml` (on two of the command's slots) and `signoff/nermash.toml` (on half as many slots as the machine has cores) side by side; each bench run's own simulator runs at once, and the further simulators that the loop, model and vco benches run beside it take only cores that are free (`nermash/bench.py`), and prints each bench run's processor time with their sum and `signoff/pending`. `.ci/run` calls it, and prints the core count, the wall time and its whole processor time. |

Benches can be run one at a time while designing, for example `make vco CORNER=slow`, which calls
`signoff sim signoff/nermash.toml vco --corner slow`. `make model` runs the phase-domain model with its block
measurements, `make logic` the control logic's bench, `make flow` takes the control logic through the ORFS flow and
times it (doc/logic_flow.rst), and `make plots` draws the tuning curves and the phase noise.
`benches/icp_table.py` writes the pump table's reset codes in `rtl/nermash_pkg.sv` from the model bench's tt, slow
and fast parameters, and `make band-table` writes the model's crossover and margin on every band at those corners
into `doc/notes/model.md`.

Two targets run once, outside CI, over the ends of the specified range, and write their tables into
`doc/notes/crossings.md`. `make range-starts` runs the model stage and the pump bench, with its ten mismatch
samples, at each corner's process with the supply at 1.14 and 1.26 V and the temperature at -40 and 125 °C, and
fails when a deck did not start. `make crossings` runs the model bench at slow and cold and at fast and hot, and
every block's shortest bench (vco, mmd, pump, lf, dcc, bleed) and the model bench at the crossings of transistors
against passives (ss with bcs resistors and capacitors, ff with wcs, named in `crossings/passives.toml`) at -40 and
125 °C, and then the loop bench at slow and cold, fast and hot with 1.26 V, and ss_bcs with 1.14 V and -40 °C. Its table takes each figure and verdict from the files that
`signoff sim` leaves in each run's folder. It must be run again after a change to any block, before the datasheet
takes its figures.

## 4 Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine, which the project needs and does
not contain. It runs every bench of `signoff/nermash.toml` at the typical, slow and fast corners and holds each
figure to the limits of the specification, which are locked in `signoff/nermash.limits.toml`. Only `SIGNOFF PASS` on
its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each
item with its reason. That file also lists every part of the specification not built yet.

## 5 Tools

ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, xschem, KLayout, Magic, Netgen, the IHP SG13G2 PDK
under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys with read_slang, Python 3
with NumPy, pytest, Matplotlib and cocotb, and the `signoff` command. `.ci/run` installs the Python packages and checks
for the rest.

## 6 Layout of the repository

The folders of the repository are listed below.

| Path                 | Contents |
|----------------------|----------|
| `cells/`             | Leaf cells as xschem schematics, each size with its reason |
| `spice/`             | Hand-written levels above the cells (`mmd`, `nermash_analog`, `modulator`), the coil model and behavioural stand-ins |
| `rtl/`               | Control logic (`pll_ctrl` and its parts, `nermash_pkg`), modulator (`mash111`), divider control (`divctl`), the top `nermash_logic` and the d_cosim wrapper |
| `layout/`            | The layout script of div23_first (`make layout`), the script that writes the netlist its configurations simulate from its extraction (`make extracted`), and the script that draws its picture (`make layout-png`) |
| `flow/`              | ORFS configuration, constraints and hooks of the control logic, and `flow/run`, which runs the flow into a folder it is given |
| `benches/`           | One bench a file, run by `signoff`; `loop.py` serves the model and loop benches, and `benches/logic/` holds the cocotb cases |
| `nermash/`           | The phase-domain model, the phase-noise arithmetic, the measurements used by the benches, the runner that gives each of their simulators one of the machine's cores, and a bit-exact copy of the modulator |
| `tests/`             | pytest tests of the model and the measurements; `tests/cases/` holds inputs the project wrote, `tests/faults/` the planted faults |
| `doc/`               | Design review, control logic, design notes (one a failure or a block, with the crossings in `doc/notes/crossings.md`) |

## 7 Known limits of this release

The items below are measured or seen in the runs named and are not yet mended. Every row of the specification that
is not met or not built is in `signoff/pending`.

| Item | Seen in |
|------|---------|
| CI took 73.3 minutes of wall time and 367.9 processor minutes on 8 cores (run V of commit bd2380c, with the pump's dummy-node follower, whose first 15 minutes shared the machine with a crossing run), against the 45 minutes and 150 processor minutes aimed at; run U of commit 4344d20 took 80.6 and 413.1 on the same machine, run T of commit 8861017, before the flow, took 94 and 470.2 on the same machine, whose speed differed between the two runs by more than the flow adds, and run O of commit 93e4f24 took 39.8 and 243.9 on a faster machine. The window comparator in the settling run made the loop bench 1.3 to 1.4 times longer, and no shortening of its own was found that keeps its rows' accuracy (doc/notes/ci_time_loop.md section 6). The synthesizer's sign-off runs half as many bench runs as there are cores, so that no bench waits past its time-out for another's simulators, and the machine is half idle while the benches of one simulator each run and while the hot loop run ends alone. A machine of 2 cores would pass the 120 minutes. | CI runs O, R, T, U and V; doc/notes/ci_time.md sections 10 to 14, signoff/pending (ci_time) |
| The tank swing moves by -31 % at slow, +40 % at fast and -33 % at ss, 1.14 V, -40 °C against tt, outside the ±25 % aimed at, because the coil is not rppd. Three attempts on the tail are recorded, the best an amplitude loop at -29 to +28 %, which was not kept. | doc/notes/vco_amplitude.md, signoff/pending (tank_swing_aim) |
| At ss, 1.14 V, -40 °C the oscillator's gain falls to 9 to 33 MHz/V between 0.85 and 0.9 V, so the least crossover there is 0.536 MHz against at least 0.7. The inversion NMOS varactor's C-V step lies 124 mV lower in vtune than at tt, and a swing as large as tt's lifts the crossover to 0.552 MHz only. | doc/notes/vco_amplitude.md section 4, signoff/pending (bandwidth_low_cold) |
| The crossover spans 0.742 to 1.247 MHz over every band at tt, slow and fast, inside the rows' 0.7 to 1.3 MHz but outside the 0.8 to 1.2 MHz aimed at, because Kvco and the pump current times R1 move together over the corners and the table follows the output frequency only. | doc/notes/model.md sections 3 and 9, signoff/pending (bandwidth_aim) |
| The pump's charge in the loop depends on the previous period's lag by -8 µA (4 % of the pulse gain) at ff, 1.26 V, 125 °C, which the model does not carry. Its overshoot there agrees within 2.8 %. | doc/notes/model.md section 8.1 |
| The detector's reset delay is 128 ps at fast, below the planned 150 ps. | doc/notes/pfd.md |
| The divider chain with the extracted div23_first is counted in CI at slow and fast, at 3.075 GHz and at the oscillator's top. At the crossings of transistors against passives it counts at every point but ss_bcs, 1.14 V, 125 °C, where the oscillator's top is 3.417 GHz. | doc/notes/mmd.md section 7, doc/notes/crossings_passives.md |
| At the crossings (`make crossings`) the least crossover falls to 0.536 MHz at ss, 1.14 V, -40 °C and to 0.605 MHz at ss transistors with bcs passives at the same point. The crossings of transistors against passives also miss the greatest crossover (1.313 MHz at ff_wcs, 1.26 V, -40 °C), the band overlap inside vcomp's window (0.27 to 1.01 % at ff_wcs, 1.14 V), the divider's count at the oscillator's top of 3.417 GHz (ss_bcs, 1.14 V, 125 °C) and outbuf's clock at the design minimum drive (ss_bcs, 1.14 V, -40 °C). None is mended yet. | doc/notes/crossings.md section 4, doc/notes/crossings_passives.md, signoff/pending |
| With its wires to the next blocks, div23_first counts at slow up to 3.3 GHz, under the stretch row's 3.4 GHz. | doc/notes/wire_loads.md section 7, signoff/pending (div_fmax_wires) |
