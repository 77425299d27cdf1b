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
| Pump         | .noise of cp and pump_ref at cp_out in three states of the lock cycle, each device seen through the window of the branches it feeds | N² \|G / (1 + G)\|²  |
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

The pump is held at the lock's vtune with its code and the bleed on, and .noise is run with UP and DN off (idle), with
UP on, and with both on (reset). ngspice lists every device's share of the density at cp_out, and the current into
cp_out printed in each state gives the bleed (idle), UP (UP state less idle) and DN (UP state less reset). In lock the
bleed sinks all the time, UP sources from the reference edge for the bleed's fraction of the period plus the reset
delay, and DN sinks for the reset delay, ending with UP at the reset. The windows come from the model's parameters
(bleed_fraction, reset_delay_s, t_ref).

Every device of cp and pump_ref is placed in one class by the branches its noise reaches, and each class is seen
through its own window. A device that no rule places stops the run with its name, and so does a state whose device
totals are missing or do not add up to its density. The classes are listed below.

| Class        | Devices                                                          | Density read in                      | Window over the cycle                          |
|--------------|------------------------------------------------------------------|--------------------------------------|------------------------------------------------|
| Shared       | All of pump_ref, MR0, the code bank and its gates, MPA0, MPB0, RP, MF0 to MF2 | UP state, per ampere of UP less the bleed | I_up·rect_up − I_dn·rect_dn − I_bleed, bands about nonzero multiples of f_ref only |
| DN and bleed | MPA1, MPB1, RN, MNB0, MNA0, MF3, MF4                             | Reset state, per ampere of DN plus the bleed | −(I_dn·rect_dn + I_bleed), every band  |
| UP           | MPA2, MPB2, MSU0, MSU1                                           | UP state                             | UP window                                      |
| DN           | MNA2, MNB2, MSD0, MSD1                                           | Reset state                          | DN window                                      |
| Bleed        | MNA3, MNB3, MSB0                                                 | Idle state                           | Whole cycle                                    |
| Buffer       | MBF0 to MBF9 (the dummy node's follower) and CD                  | Largest of the three states          | Whole cycle                                    |
| Hold         | MH0, MH1, RH0, RH1 and the force inverter                        | Largest of the three states          | Whole cycle                                    |

rect_up and rect_dn are 1 while UP or DN is on and 0 otherwise. The model bench prints each class's jitter
(jitter_pump_shared_ps, jitter_pump_dn_bleed_ps, jitter_pump_up_ps, jitter_pump_dn_ps, jitter_pump_bleed_ps,
jitter_pump_buffer_ps and jitter_pump_hold_ps), and jitter_pump_ps is their RSS.

The mirror chain to pg and pc scales UP, DN and the bleed by one fraction. At lock the loop holds
I_up·t_up − I_dn·t_dn − I_bleed·T_ref at zero, so the chain's slow noise leaves no charge, and only its bands about
multiples of f_ref fold down to the loop. Those bands come from the UP and DN pulses, because the bleed is steady,
which is why such a device's density per ampere is read in the UP state. The stack from pg to ng and nc sets DN and the
bleed but not UP, so its noise does not cancel, and the mean of its window, I_dn·t_dn / T_ref + I_bleed, passes its
slow noise whole. A window passes white noise in proportion to the cycle's mean of its square and slow noise in
proportion to the square of its mean.

The run in section 2 bears the classes out. At tt the UP state's density over the idle state's is 51 for pump_ref,
MR0 and the code bank (50 for MPA0 and MPB0) against 47 from the currents, and 1.0 for the stack to ng, whose reset
state gives 82 against 82. The shared class therefore reaches UP with 4 % more gain than the bleed (8 % at slow),
which leaves a mean of 1.4 µA in its window (2.3 µA at slow). That part's slow noise is 0.5 % of the DN and bleed
class at 10 kHz (1.8 % at slow) and is not counted. RP's densities over the idle state's are 13 in the UP state and
20 in the reset state at tt, and 1.8 and 88 at slow, so much of its noise reaches cp_out through the cascode of the DN
and bleed stack. Counted with that class in place of the shared one, it moves the pump's figure by under 0.3 % at
every corner.

### 1.3 Divider

The retime flop times div_clk from the oscillator's clock, so the divider cells' own noise only uses setup margin and
does not reach the detector. The edge's timing noise is taken as that of the retime's clock stage, which is its
integrated differential output noise, referred to its input by its gain, over the slew of vbuf's divider clock at the
crossing in the oscillator run. The later stages of the flop and the PFD's flip-flops are not counted. The loop passes
about a fifth of any white edge jitter to the output, so 200 fs a detector edge would add 0.04 ps.

## 2 Results

The estimate comes from the model bench, `signoff sim signoff/nermash.toml model --corner tt,slow,fast --samples 0`
at commit 33a782e, the run of the band table in model.md section 3 (model, schematic cells, with the dummy node's follower and the pump table of that
commit), which runs benches/noise_runs.py with the parameters that benches/blocks.py has just measured at the corner.
At tt the loop point is band 6 at vtune 0.481 V, with Kvco 88.3 MHz/V and pump code 3 from the pump table (150 µA of
pulsed gain), which crosses over at 1.00 MHz with 59.7° of margin. The noise runs took 121 processor seconds. Figure 3
of the README (doc/phase_noise.png) is drawn from this run's phase_noise.npz at tt.

The architecture's budget and the estimate are compared below.

| Source                 | Budget (ps) | Estimate at tt (ps) | Counted here                             |
|------------------------|-------------|---------------------|------------------------------------------|
| Pump and PFD           | 0.6         | 0.62                | Pump only                                |
| Quantization           | 0.5         | 0.47                | MASH 1-1-1 through the loop              |
| Oscillator             | 0.4         | 0.24                | ISF with the devices of vco, coil, vbuf and bias |
| Filter resistors       | 0.3         | 0.15                | R1 and R3                                |
| Divider and output     | 0.2         | 0.0015              | Retime clock stage only                  |
| Reference              | 0.1         | 0.084               | -150 dBc/Hz floor                        |
| Total (RSS)            | 0.95        | 0.83                |                                          |

The total lies under the specification's 1.5 ps and the budget's 0.95 ps. The pump exceeds its share by 0.02 ps
(0.62 ps against 0.6 ps), which quantization and the oscillator more than make up.

The pump's classes are listed below with the devices that lead each one. The figure of a device is its own jitter
through its class's window, computed from the same run's pump_*.raw and pump_*.op files at tt by a scratch script
that is not part of the project.

| Class        | Jitter (ps) | Leading devices (ps alone)                                             |
|--------------|-------------|------------------------------------------------------------------------|
| DN and bleed | 0.458       | MNA0 0.31, MPA1 0.31, MPB1 0.11, MNB0 0.06                             |
| Bleed        | 0.276       | MNA3 0.27, MNB3 0.05                                                   |
| UP           | 0.240       | MPA2 0.22, MPB2 0.10, MSU0 0.04                                        |
| Shared       | 0.160       | MPA0 0.08, MB0 0.07, MR0 0.06, RP 0.05, MP1 and MP0 of pump_ref 0.05 and 0.04 |
| DN           | 0.106       | MNA2 0.09, MNB2 0.05, MSD0 0.02                                        |
| Buffer       | 0.0018      | MBF5 0.0015, MBF0 0.0007, MBF6 0.0004                                  |
| Hold         | 0.0004      | MH0 0.0004, MH1 0.0002                                                 |
| Pump (RSS)   | 0.616       |                                                                        |

The follower's devices and CD give 0.0018 ps at tt and fast and 0.0028 ps at slow, under 2·10⁻⁵ of the pump's noise
power at every corner. MBF5, the tail of the PMOS pair, leads it at every corner, and CD adds no noise.

The earlier method added the idle state's density whole and the UP and reset states' excess through their windows. On
the cells of commit 4344d20, before the follower and the present pump table, it gave 1.01 ps for the pump and 1.17 ps
in total at tt (CI run U). It counted the shared chain's slow noise as UP's own, and it clipped the reset state's
excess, which is negative for the shared chain, so DN's own noise was dropped as well.

The leading noise is the flicker noise of the stack that sets ng and nc. MNA0 (16 µm by 0.5 µm) and MPA1 (32 µm by
0.5 µm) reach cp_out through DN and the bleed, whose mean of about 31 µA at tt is what the UP pulse balances, and the
bleed's own mirror MNA3 (8 µm by 0.5 µm) runs all the cycle. A larger gate area in MNA0, MPA1 and MNA3 would lower the
two leading classes, and an RC low-pass on ng would filter the stack's noise but not MNA3's. pump_ref and MR0 count
only through the bands about f_ref, so a low-pass on pg would gain little. Neither change is in the cells measured
here.

Quantization rises at 40 dB per decade in phase, so it follows the loop's bandwidth.

At 1 MHz the free-running oscillator shows -113.6 dBc/Hz, where the tail group (the tail mirror and the bias cell)
gives -115.9 dBc/Hz and the tank pair -120.0 dBc/Hz. The bias cell's flicker noise is mirrored into the tail with
the mirror's ratio of 80, and the ISF upconverts it. The sensitivity has an rms of 0.601 rad/pC and a mean of
-0.00003 rad/pC, and the five-harmonic fit leaves 0.6 % of the rms. The kicked oscillator ran at 2.9989 GHz.

### 2.1 Other corners

The same run covered slow and fast, each with parameters from its own block runs. At every corner the pump table gave
code 3 and the kicked oscillator ran within 0.06 % of 3.0 GHz. The loop points by corner are listed below.

| Corner | Band | vtune (V) | Kvco (MHz/V) | Icp (µA) | Crossover (MHz) | Margin (°) |
|--------|------|-----------|--------------|----------|-----------------|------------|
| tt     | 6    | 0.481     | 88.3         | 150      | 1.00            | 59.7       |
| slow   | 3    | 0.769     | 82.1         | 126      | 0.86            | 60.5       |
| fast   | 11   | 0.597     | 86.5         | 186      | 1.09            | 59.5       |

The jitter by source at those points is listed below.

| Corner | Total (ps) | Pump (ps) | Quantization (ps) | Oscillator (ps) | Filter (ps) | Reference (ps) | Oscillator at 1 MHz (dBc/Hz) |
|--------|------------|-----------|-------------------|-----------------|-------------|----------------|------------------------------|
| tt     | 0.83       | 0.62      | 0.47              | 0.24            | 0.15        | 0.084          | -113.6                       |
| slow   | 0.84       | 0.68      | 0.33              | 0.31            | 0.18        | 0.077          | -112.1                       |
| fast   | 0.91       | 0.55      | 0.62              | 0.34            | 0.11        | 0.089          | -110.1                       |

The pump's classes by corner are listed below, in ps.

| Corner | DN and bleed | Bleed | UP    | Shared | DN    | Hold   | Buffer |
|--------|--------------|-------|-------|--------|-------|--------|--------|
| tt     | 0.458        | 0.276 | 0.240 | 0.160  | 0.106 | 0.0004 | 0.0018 |
| slow   | 0.522        | 0.258 | 0.286 | 0.135  | 0.132 | 0.0014 | 0.0028 |
| fast   | 0.389        | 0.278 | 0.197 | 0.176  | 0.080 | 0.0002 | 0.0018 |

The same devices lead each class at slow and fast, by the scratch script of section 2, and at slow MPA1 (0.36 ps)
leads MNA0 (0.32 ps). At fast (-40 °C) the loop is widest, so quantization leads, and the tail group's flicker noise
raises the oscillator by 3.5 dB at 1 MHz. At slow the pump leads. The earlier method gave 1.24 ps in total with
1.13 ps of pump at slow, and 1.16 ps with 0.89 ps at fast, on the cells of commit 4344d20 (CI run U).

## 3 Limits of the estimate

Common-mode injection into the tank, the PFD's flip-flops, the retime's latches and converter, outbuf and the
duty-cycle corrector are not counted. vtune is held by a source in the oscillator runs, so the filter's impedance and
the varactors' ripple on vtune are left out there. The sign rule for shared sources assumes that their current splits
between the sides as the bases do. The kicked run is noiseless, so no jitter is read from a transient.

The pump's devices are seen at cp_out in fixed states, so the charge that the dummy node's noise voltage leaves on the
switches' common nodes at each change of state is not counted, and the buffer and hold classes carry only what reaches
cp_out directly. The shared chain's bands about f_ref are read through UP's path, which rolls off later than the
bleed's, and DN is taken to see them with the same gain.
