# Output buffer and duty-cycle corrector

## 1 Design

The output buffer (outbuf) takes the CML pair out_p/out_n from vbuf. out_p is coupled through 54 fF of MIM into an
inverter that is self-biased at its own trip point by a 39 k rppd feedback resistor, and three more inverters of the
same size bring the clock to full swing. out_n sees an identical coupling network and inverter, so vbuf is loaded
evenly. The duty cycle is then set in a starved inverter. Its rising edge is charged by a fixed 400 uA (eight units of
the cell's ibias), and its falling edge is discharged by an NMOS whose gate is vthr. A higher vthr makes the falling
edge of that stage faster, so the duty cycle of clk_out rises. Two further inverters square the edges, and the last
one (12 um NMOS, 26 um PMOS) drives clk_out into the 100 fF load and the estimated 20 fF of wire.

The corrector (dcc) filters clk_out in two rppd and MIM sections (20 k with 45 fF, then 10 k with 200 fF) to the node
avg, and compares it with half the supply from a divider of two 20 k rppd resistors. The error amplifier is a PMOS pair
(8 um by 2 um, in its own well) with an NMOS mirror load and an 8 uA tail mirrored from ibias. It integrates on 4 pF at
vthr. The mirror devices are sized in strong inversion so that their gate voltage follows vthr over the corners, which
keeps the systematic offset below 3 mV over vthr of 0.5 to 0.65 V.

When en is low, the tail is opened and a transmission gate ties vthr to the gate of the cell's own bias diode. The fall
device in outbuf is eight times that diode and carries eight times its current at that voltage, so the parked value
gives equal rise and fall currents in the starved stage. This is the neutral value of vthr.

## 2 Measurement

The dcc bench (benches/dcc.py) runs bias, vbuf, outbuf and dcc on the schematics with estimated wire loads. vbuf is
driven by a 3.0 GHz differential sine of 0.35 V per side through 100 ohm, its divider outputs carry 25 fF each, and
clk_out carries 100 fF. With `--at out_swing=V` the bench drives outbuf from a stand-in for vbuf instead, a sine of V
peak to peak per side through vbuf's own load resistance of 436 ohm. en rises 40 ns into the run. The measurements
are listed below, each at vdd / 2 over whole periods.

| Figure            | How it is taken |
|-------------------|-----------------|
| duty_pct          | Duty cycle over the 60 periods that follow 1200 periods after en rises |
| duty_open_pct     | Duty cycle from 20 to 40 ns with en low, or 0 or 100 % for a clock that does not toggle |
| drift_pct         | duty_pct less the same figure 150 periods earlier |
| drift_abs_pct     | Magnitude of drift_pct |
| settle_periods    | Periods after en rises until every later group of 10 periods is within 0.5 % of duty_pct |
| dcc_mw            | Power of outbuf and dcc from their own supply over the last 60 periods |
| out_swing_v       | Peak-to-peak swing of out_p over the last 60 periods |
| clk_rise_v_per_ns, clk_fall_v_per_ns | Slew of clk_out between 40 and 60 % of vdd over the last 60 periods |
| duty_pct_per_mv   | Slope of the duty cycle against vthr, fitted over groups of 10 periods while the loop settles |
| fall_ps_per_mv    | The same slope as a shift of the falling edge |

The settling after en is set by the integrator. Its 4 pF against the amplifier's transconductance and the starved
stage's gain leaves a tail with a time constant of 57 to 119 ns in the ten mismatch samples at the slow corner, while
the two filter sections (0.9 and 2 ns) are far faster. The loop starts from the neutral vthr with the open duty
cycle's error, which is up to 5.8 % in those samples. After 1200 periods every sample reads within 0.05 % of its
figure after 1500 periods. For a tail of 100 ns, drift_pct is 0.65 times the error that is left, so a loop that
settles more slowly shows as a larger drift_pct.

At the slow corner the transient takes 76 points every three clock periods (13.2 ps), which fall at three phases of
the clock. The corrected duty cycle then reads about 0.04 % below a run at 50 points a period, and the open one 0.06 %
below. The edges of clk_out are 1.5 to 2 times faster at tt and fast, where the same step moves the corrected duty
cycle by 0.11 %, so these corners keep 50 points a period. The stand-in drive keeps 50 points a period at every
corner, because at vbuf's least swing the start of the clock in outbuf moves with the step, and with it the open duty
cycle and the loop's first error.

The slope against vthr is fitted over the range that vthr passes through while settling, so it is a chord between the
neutral and the settled value rather than the slope at 50 % alone. It is not printed when vthr moves less than 2 mV.
Two windows of a settled run differ by up to about 0.04 %, which is the floor of drift_pct (the fast corner's run in
section 3 settles after 221 periods).

## 3 Results

The figures below come from `signoff sim signoff/nermash.toml dcc` at commit d995ff4, on the schematics, with
that commit's 1500 settling periods and 50 points a period.

| Corner | duty_pct | duty_open_pct | drift_pct | settle_periods | dcc_mw | vthr_v | out_swing_v |
|--------|----------|---------------|-----------|----------------|--------|--------|-------------|
| tt     | 50.38    | 48.40         | -0.012    | 300            | 1.82   | 0.583  | 0.486       |
| slow   | 50.56    | 52.65         | -0.012    | 470            | 1.52   | 0.634  | 0.449       |
| fast   | 50.15    | 45.48         | -0.042    | 221            | 2.11   | 0.543  | 0.506       |

The corrected duty cycle sits 0.2 to 0.6 % above 50 %. The loop holds the mean of clk_out at half the supply, and the
crossing duty differs from the mean because the edges are not symmetric about their midpoint. The amplifier's own
offset adds about 0.1 % at most.

Ten fixed-seed mismatch samples at the slow corner (`--corner slow --samples 10`, same commit) gave the figures below.

| Seed | duty_pct | duty_open_pct | drift_pct | settle_periods |
|------|----------|---------------|-----------|----------------|
| 1    | 50.55    | 56.24         | -0.003    | 630            |
| 2    | 50.69    | 53.38         | -0.015    | 550            |
| 3    | 51.08    | 54.70         | -0.005    | 650            |
| 4    | 50.71    | 53.51         | -0.011    | 560            |
| 5    | 50.31    | 49.81         | 0.009     | 10             |
| 6    | 50.59    | 54.50         | -0.008    | 520            |
| 7    | 50.78    | 52.53         | -0.023    | 530            |
| 8    | 50.58    | 55.10         | -0.009    | 680            |
| 9    | 50.56    | 49.89         | 0.012     | 230            |
| 10   | 50.26    | 51.62         | -0.001    | 330            |

Every sample holds 48 to 52 %. The slowest (seed 8) settles in 680 periods, and no sample moves by more than 0.023 %
over the last 150 periods. The open duty cycle spreads from 49.8 to 56.2 %, against 38.0 to 60.9 % with the
four-unit starved stage of commit d199875.

The edge rate at clk_out and the duty cycle's slope against vthr, which the jitter estimate needs for the output's
share, are listed below from the same runs.

| Corner | clk_rise_v_per_ns | clk_fall_v_per_ns | duty_pct_per_mv | fall_ps_per_mv |
|--------|-------------------|-------------------|-----------------|----------------|
| tt     | 22.5              | 23.1              | 0.114           | 0.381          |
| slow   | 15.4              | 15.5              | 0.108           | 0.359          |
| fast   | 32.8              | 33.2              | 0.132           | 0.439          |

The three corners were run again at commit 49ca441, whose vbuf has a wider input pair. duty_pct moved by 0.02 % at
most, and the edge rates and slopes by less than 1 %.

Noise on vthr moves only the falling edge of clk_out, by fall_ps_per_mv for each millivolt. The runs are noiseless, so
these are sensitivities and not jitter.

## 4 Failures met

In the first outbuf the threshold was the DC level of an AC-coupled gain inverter, biased from vthr, followed by a
DC-coupled chain. Moving vthr by 30 mV from the trip point stuck clk_out at a rail, because the chain's gain at DC
is several times its gain at 3 GHz, so a small level shift saturated the chain before the clock did. The level shift
is now removed by the self-biased first stage, and the duty cycle is moved by the starved stage once the clock is at
full swing. A common-source first stage with a current-source load was also tried. Its trip point moved by 110 mV
between the slow and fast process, while the inverter's moved by 13 mV.

The first error amplifier had an NMOS pair with a PMOS mirror load. At the slow corner the PMOS diode sat at 0.40 V,
which left the diode-side input device with 0.1 V across it, and the kit's model gives long devices in weak inversion
an output conductance that held the gain to about 20. The loop then settled at 48.3 % with 18 mV of offset. The PMOS
pair and strong-inversion NMOS mirror replaced it.

With a 16 um by 4 um pair and a 1 um by 8 um mirror, the gate capacitance put poles near 20 MHz on avg and on the mirror
node. The loop rang with a 100 ns period, and vthr first moved the wrong way for 40 ns after en rose while the mirror
node charged from 0 V. Settling to 0.5 % took 230 ns at slow. The smaller devices and the 10 k second filter section
removed the ringing.

With two inverters ahead of the starved stage, clk_out did not toggle at any vthr at ss, 1.14 V and -40 C. Both
devices of a self-biased inverter have little overdrive there, and the clock reached the starved stage with 0.65 V of
swing. Two more inverters were added.

The bench used to take the corrected figure 260 ns after en rose. At the slow corner, mismatch samples 1, 3, 5 and 10
then still moved by -0.35 to -0.65 % in the last 50 ns, and passed only because they moved towards 50 %. The corrected
figure is now taken after a fixed number of periods (section 2), and the drift over the last 150 periods is printed.

With a starved stage of four units (200 uA at tt) and an 8 pF integrator, outbuf did not settle at ss, 1.14 V and -40
C when the bench's stand-in drove it with 0.37 V open-circuit, about 0.36 V per side at out_p and so just above vbuf's
design minimum of 0.35 V. These runs used the cells of commit d199875. The loop cycled between 31 and 77 % with a
period of about 280 ns, and pulses of clk_out were lost. With vthr swept from 0.50 to 0.66 V by a source in a scratch
deck at that crossing, clk_out toggled only over about 13 mV of vthr, and its duty cycle moved by 6.5 % for each
millivolt there against 0.3 % at the slow corner. Two effects multiplied. The starved stage itself moved its duty
cycle by about 1 % per millivolt at that crossing against 0.08 % at the slow corner, because the beta multiplier's
current falls there (doc/notes/vco_bias_crossings.md) and leaves the starved node's edges long against a half period.
The three inverters behind it then widened its duty error by 3.3 to 4 times at both points. At that crossing the same
slow edges, with the neutral vthr, also kept clk_out from toggling with the corrector off. The starved stage now has
eight units (400 uA at tt) and switches of twice the width. The same sweep then gave 1.1 % per millivolt at the
crossing and 0.14 % at the slow corner, so the integrator was reduced to 4 pF to keep the slow corner's settling time.
The fixed fall current in parallel with the vthr device that was tried earlier, to bound the gain, left too little
range at the slow corner, where the loop stalled at 52 %.
