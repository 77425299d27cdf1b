# Jitter estimate

## 1 Method

ngspice has no periodic noise analysis, and its devices are silent in a transient. The random jitter is therefore an
estimate, made from simulated sensitivities and the densities that .noise gives at fixed bias points, and every
figure below is one. benches/noise_runs.py runs the decks at the corner through the corner's header and netlist, and
nermash/noise.py turns their results into single-sideband phase noise L(f) at the output for each source. The jitter
is the rms of L(f) over both sidebands from 10 kHz to 40 MHz, at ratio 24 (3.0 GHz). The loop's open-loop gain G(f)
comes from nermash/model.py for the band whose vtune at 3.0 GHz lies nearest 0.6 V, the Kvco of that band's tuning
curve there, and the pump code that the pump table gives at ratio 24.

The sources and the way each is obtained are listed below.

| Source       | Obtained from                                                                                 | Output shaping              |
|--------------|------------------------------------------------------------------------------------------------|-----------------------------|
| Oscillator   | Impulse sensitivity from 16 charge kicks in one transient, device densities by .noise at 12 bias points of the cycle | \|1 / (1 + G)\|²  |
| Pump         | .noise of cp and pump_ref at cp_out in three states of the lock cycle, each seen through its on-time | N² \|G / (1 + G)\|²  |
| Filter       | 4kTR of R1 and R3 through the filter to vtune and Kvco / f                                     | \|1 / (1 + G)\|²            |
| Reference    | Flat floor of -150 dBc/Hz at 125 MHz, the architecture's assumption                            | N² \|G / (1 + G)\|²         |
| Divider      | .noise of the retime clock stage at the clock crossing, over the clock's slew                  | N² \|G / (1 + G)\|²         |
| Quantization | (1 - z^-1)³ shaping of a uniform LSB, summed to phase (one count is 2π at the output)          | \|G / (1 + G)\|²            |

### 1.1 Oscillator

The oscillator runs with bias and vbuf, and vbuf is loaded with the input capacitance of the first divider cell and
the retime clock (60 fF a side) and of outbuf (30 fF a side). Drawn cells in their place would double the run's time.
Every 11 periods plus 1/16 of one, a 4 ps pulse pushes 40 fC into tank_p and pulls it from tank_n. A line fitted to
the tank's rising zero crossings 1.6 ns to 0.05 ns before the kick is compared with one fitted 1.5 to 3.5 ns after it,
and the difference at the kick is the phase step. Five harmonics fitted to the 16 steps give the impulse sensitivity
function (ISF) h(x) in rad/C, with x = 0 at the rising zero crossing of tank_p - tank_n. A scratch run of the same
deck at tt with 20 fC kicks gave the same rms within 0.1 %, so the kicks are small enough.

The 12 bias points are taken from the last unkicked cycle. At each one the tank nodes are held by sources at their
voltages of that instant, and the bases by sources through 1 H, so that the bases keep their own impedance at the
noise frequencies. .noise then gives every device's density of half the difference of the two held currents, which is
the differential current that a kick injects. The 1/f² part of L(f) is the cycle's mean of h² times the density at the
carrier, divided by 2(2πf)². Flicker noise, the density at the offset above that at the carrier, is upconverted by the
cycle's mean of h times the root of the density, which is Γdc of the effective sensitivity in Hajimiri and Lee, "A
General Theory of Phase Noise in Electrical Oscillators". .noise gives no sign, so a device that feeds one tank node
takes one sign through the cycle, and the tail, its mirror and the bias cell take the sign of the conducting side,
read from the base voltages. The coil's resistors are counted at the carrier only, because at low frequency their
current flows through the coil and does not reach the tank's capacitance.

### 1.2 Pump

The pump is held at the lock's vtune with code and bleed on. The bleed sinks Icp / 8 all the time, the UP source
reaches cp_out for the bleed's eighth of the period plus the reset delay, and the DN source for the reset delay.
.noise is run with UP and DN off, with UP on, and with both on. The idle state's density is taken whole. The UP
source's own density (UP state less idle) and the DN source's (both less UP) are each seen through their window,
which passes white noise in proportion to the on-time and slow noise in proportion to its square.

### 1.3 Divider

The retime flop times div_clk from the oscillator's clock, so the divider cells' own noise only uses setup margin and
does not reach the detector. The edge's timing noise is taken as that of the retime's clock stage, which is its
integrated differential output noise, referred to its input by its gain, over the slew of vbuf's divider clock at the
crossing in the oscillator run. The later stages of the flop and the PFD's flip-flops are not counted. The loop passes
about a fifth of any white edge jitter to the output, so 200 fs a detector edge would add 0.04 ps.

## 2 Results

The estimate at tt comes from `noise_runs.jitter()` of commit 4060f4f (model, schematic cells), called from a
scratch driver with the corner's header and netlist from `signoff sim` and with the parameters that benches/blocks.py
and `model_stage.parameters()` of the same commit measured just before it. The loop point is band 7 at vtune
0.734 V, with Kvco 76.9 MHz/V and pump code 0 from the generated pump table (167 µA), which crosses over at
1.00 MHz with 60.1° of margin. The noise runs took 71 processor seconds, about 60 of them in the kicked transient.

The architecture's budget and the estimate are compared below.

| Source                 | Budget (ps) | Estimate at tt (ps) | Counted here                             |
|------------------------|-------------|---------------------|------------------------------------------|
| Pump and PFD           | 0.6         | 0.96                | Pump only                                |
| Quantization           | 0.5         | 0.50                | MASH 1-1-1 through the loop              |
| Oscillator             | 0.4         | 0.32                | ISF with the devices of vco, coil, vbuf and bias |
| Filter resistors       | 0.3         | 0.13                | R1 and R3                                |
| Divider and output     | 0.2         | 0.002               | Retime clock stage only                  |
| Reference              | 0.1         | 0.084               | -150 dBc/Hz floor                        |
| Total (RSS)            | 0.95        | 1.14                |                                          |

The total lies under the specification's 1.5 ps, but the pump exceeds its share.

The pump gives 0.96 ps against 0.6 ps. Its density is flicker noise of the reference chain. The output pair of
pump_ref (MP0 and MP1, 8 µm by 1 µm) and the pump's diode MR0 (8 µm by 1 µm) lead the list, and the UP source carries
their noise at the gain of the mirror chain. The bleed source (MNA3, first in the idle state's list) takes the same
reference and runs all the time, so its noise is not reduced by any on-time. At 10 kHz the bleed alone gives 1.6e-21
A²/Hz and the windowed UP source 1.9e-21 A²/Hz. A larger gate area in those mirrors, or an RC low-pass on the pump's
gate lines, would lower both. Neither change is in the cells measured here.

Quantization rises at 40 dB per decade in phase, so it follows the loop's bandwidth. The same parameters at code 3
(218 µA, 1.27 MHz) give 0.66 ps, against 0.50 ps at the table's code 0.

At 1 MHz the free-running oscillator shows -111.0 dBc/Hz, where the tail group (the tail mirror and the bias cell)
gives -112.0 dBc/Hz and the tank pair -120.5 dBc/Hz. The bias cell's flicker noise is mirrored into the tail with
the mirror's ratio of 80, and the ISF upconverts it. The sensitivity has an rms of 0.563 rad/pC and a mean of
-0.0008 rad/pC, and the five-harmonic fit leaves 0.7 % of the rms. The kicked oscillator ran at 3.0017 GHz.

### 2.1 Other corners

The same driver ran at slow and fast with commit 4060f4f, each with parameters from its own block runs. In every run
the pump code from the table was 0 and the kicked oscillator ran within 0.1 % of 3.0 GHz. The loop points and
figures by corner are listed below.

| Corner | Band | vtune (V) | Kvco (MHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) |
|--------|------|-----------|--------------|----------|-----------------|------------|
| tt     | 7    | 0.734     | 76.9         | 167      | 1.00            | 60.1       |
| slow   | 2    | 0.489     | 81.1         | 139      | 0.97            | 59.5       |
| fast   | 12   | 0.636     | 73.4         | 205      | 1.06            | 59.7       |

The jitter by source at those points is listed below.

| Corner | Total (ps) | Pump (ps) | Quantization (ps) | Oscillator (ps) | Filter (ps) | Reference (ps) | Oscillator at 1 MHz (dBc/Hz) |
|--------|------------|-----------|-------------------|-----------------|-------------|----------------|------------------------------|
| tt     | 1.14       | 0.96      | 0.50              | 0.32            | 0.13        | 0.084          | -111.0                       |
| slow   | 1.22       | 1.12      | 0.40              | 0.17            | 0.17        | 0.082          | -116.7                       |
| fast   | 1.19       | 0.83      | 0.62              | 0.55            | 0.10        | 0.087          | -105.6                       |

At fast (-40 °C) the tail group's flicker noise raises the oscillator by 5 dB at 1 MHz. At slow the pump leads.

## 3 Limits of the estimate

Common-mode injection into the tank, the PFD's flip-flops, the retime's latches and converter, outbuf and the
duty-cycle corrector are not counted. vtune is held by a source in the oscillator runs, so the filter's impedance and
the varactors' ripple on vtune are left out there. The sign rule for shared sources assumes that their current splits
between the sides as the bases do. The kicked run is noiseless, so no jitter is read from a transient.
