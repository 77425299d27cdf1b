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
avg, which a 60 k rppd to ground holds at 2/3 of the mean of clk_out. ref is taken from two copies of that ladder's
resistors in series from vdd to ground, so it sits at vdd / 3 and equals avg at 50 % duty, with the ratio set by
matched rppd. The error amplifier is a PMOS pair (8 um by 2 um, in its own well) with an NMOS mirror load and a tail of
32 um by 1 um, mirrored 1:1 from a PMOS diode that carries about 6 uA at tt. It integrates on 2.5 pF at vthr. The
mirror devices are sized in strong inversion so that their gate voltage follows vthr over the corners, which keeps the
systematic offset below 3 mV over vthr of 0.5 to 0.65 V.

The input level sets how the supply less vthr is shared between the tail and the pair. The pair's source rests 0.45
to 0.52 V above its gates, so at vdd / 3 the tail keeps 0.24 to 0.28 V across it against a saturation voltage of 0.10
to 0.16 V at ss, while the pair's drains (vthr, 0.54 to 0.63 V) stay below its gates plus a threshold. The 60 k tap
scales the loop gain by 2/3, and the pair's 3 uA gives it 37.7 uS against 44.9 uS at the 4 uA of the earlier 4 pF
design, so 2.5 pF gives 0.9 of that design's loop gain.

The two sense sections do not act as separate poles, because RS1 also charges CS2 and the gate of MP2. With the
resistors R1 = 20 k, R2 = 10 k and R3 = 60 k, C1 = 45 fF, and C2 = 315 fF (CS2's 200 fF and MP2's gate of 115 fF),
the ladder's pole is near

    f = 1 / (2 pi (C1 (R1 || (R2 + R3)) + C2 ((R1 + R2) || R3)))
      = 1 / (2 pi (45 fF x 15.6 k + 315 fF x 20 k)) = 1 / (2 pi x 7.0 ns) = 22.7 MHz

The exact roots of the two-node ladder are 23.7 and 566 MHz. MP2's gate capacitance is the operating point of one 8 um
by 2 um device at 3 uA, tt and 27 C, with its gate at 0.4 V and its drain at 0.6 V (112 fF at ss), from a scratch deck
outside the project.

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

The settling after en is set by the integrator against the amplifier's transconductance and the starved stage's gain,
and the ladder's pole (section 1) is far faster. The loop starts from the neutral vthr with the open duty cycle's
error, which is up to 6.3 % in the runs of section 3. drift_pct is the part of that error still moving over the last 150
periods, so a loop that settles more slowly or rings shows as a larger drift_pct.

The tail's headroom is read over the same 60 periods as duty_pct from the PSP model's own vds, vdss and ids of MT1
and of its diode MB3, all in the PMOS's own sign.

| Figure             | How it is taken |
|--------------------|-----------------|
| tail_vds_v         | Mean drain-source voltage of the tail MT1 |
| tail_vdsat_v       | Mean saturation voltage of MT1 |
| tail_headroom_v    | Least of vds less vdss of MT1, negative in triode |
| tail_current_ratio | Mean current of MT1 over that of MB3, near 1 in saturation |

At the ss process the transient takes 76 points every three clock periods (13.2 ps), which fall at three phases of the
clock. The bench picks this step from the corner's process and not from its name, because the process sets the speed of
the edges. The corrected duty cycle then reads about 0.04 % below a run at 50 points a period, and the open one 0.06 %
below. The edges of clk_out are 1.5 to 2 times faster at tt and fast, where the same step moves the corrected duty cycle
by 0.11 %, so these corners keep 50 points a period. The stand-in drive keeps 50 points a period at every corner,
because at vbuf's least swing the start of the clock in outbuf moves with the step, and with it the open duty cycle and
the loop's first error.

The slope against vthr is fitted over the range that vthr passes through while settling, so it is a chord between the
neutral and the settled value rather than the slope at 50 % alone. It is not printed when vthr moves less than 2 mV.
Two windows of a settled run differ by up to about 0.04 %, which is the floor of drift_pct (the fast corner's run in
section 3 settles after 191 periods).

## 3 Results

The figures below come from `signoff sim signoff/nermash.toml dcc --corner C --samples 0` for C of tt, slow and fast,
at commit c8e45e2, on the schematics. Each run also takes the row at -40 C with the 0.36 V stand-in drive, which at
the slow corner is the crossing of ss, 1.14 V and -40 C.

| Corner              | duty_pct | duty_open_pct | drift_pct | settle_periods | dcc_mw | vthr_v | out_swing_v |
|---------------------|----------|---------------|-----------|----------------|--------|--------|-------------|
| tt                  | 50.34    | 48.74         | 0.001     | 40             | 1.79   | 0.579  | 0.591       |
| slow                | 50.69    | 53.19         | -0.041    | 620            | 1.50   | 0.630  | 0.517       |
| fast                | 50.08    | 45.70         | 0.001     | 191            | 2.07   | 0.541  | 0.609       |
| tt, -40 C, 0.36 V   | 50.25    | 45.79         | 0.000     | 110            | 1.72   | 0.557  | 0.344       |
| slow, -40 C, 0.36 V | 50.47    | 43.70         | -0.024    | 581            | 1.29   | 0.565  | 0.349       |
| fast, 0.36 V        | 50.09    | 46.45         | 0.000     | 141            | 2.09   | 0.534  | 0.340       |

The corrected duty cycle sits 0.1 to 0.7 % above 50 %. The loop holds the mean of clk_out at half the supply, and the
crossing duty differs from the mean because the edges are not symmetric about their midpoint. The amplifier's own
offset adds about 0.1 % at most.

The tail's headroom from the same runs is listed below. MT1 is in saturation in every run, with at least 121 mV over
its saturation voltage. Its current stays 1 to 5 % below the diode's because MB3 has its whole gate voltage across it.

| Corner              | tail_vds_v | tail_vdsat_v | tail_headroom_v | tail_current_ratio |
|---------------------|------------|--------------|-----------------|--------------------|
| tt                  | 0.325      | 0.124        | 0.201           | 0.981              |
| slow                | 0.279      | 0.158        | 0.121           | 0.981              |
| fast                | 0.390      | 0.102        | 0.287           | 0.988              |
| tt, -40 C, 0.36 V   | 0.313      | 0.099        | 0.213           | 0.971              |
| slow, -40 C, 0.36 V | 0.238      | 0.096        | 0.142           | 0.953              |
| fast, 0.36 V        | 0.390      | 0.102        | 0.287           | 0.988              |

Ten fixed-seed mismatch samples at the slow corner (`signoff sim signoff/nermash.toml dcc --corner slow -j 3`, same
commit) gave the figures below. Sample 1 was not simulated, because its run waited for a free core beyond the bench's
20 minutes on a loaded machine.

| Seed | duty_pct | duty_open_pct | drift_pct | settle_periods | tail_headroom_v |
|------|----------|---------------|-----------|----------------|-----------------|
| 2    | 50.51    | 53.27         | -0.037    | 610            | 0.125           |
| 3    | 50.71    | 54.97         | -0.038    | 650            | 0.127           |
| 4    | 50.66    | 53.75         | -0.046    | 650            | 0.122           |
| 5    | 50.40    | 50.77         | -0.020    | 300            | 0.127           |
| 6    | 50.94    | 54.93         | -0.025    | 610            | 0.127           |
| 7    | 50.32    | 52.60         | -0.048    | 610            | 0.122           |
| 8    | 50.78    | 54.90         | -0.035    | 640            | 0.130           |
| 9    | 50.57    | 49.30         | 0.004     | 40             | 0.124           |
| 10   | 50.17    | 52.03         | -0.042    | 590            | 0.123           |

Every sample run holds 48 to 52 %. The slowest samples settle in 650 periods, and no sample moves by more than 0.048 % over
the last 150 periods. The open duty cycle spreads from 49.3 to 55.0 %.

The edge rate at clk_out and the duty cycle's slope against vthr, which the jitter estimate needs for the output's
share, are listed below from the corner runs above.

| Corner | clk_rise_v_per_ns | clk_fall_v_per_ns | duty_pct_per_mv | fall_ps_per_mv |
|--------|-------------------|-------------------|-----------------|----------------|
| tt     | 22.4              | 23.1              | 0.117           | 0.390          |
| slow   | 15.2              | 15.3              | 0.106           | 0.353          |
| fast   | 32.5              | 32.9              | 0.132           | 0.441          |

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

The pair first compared avg with ref at vdd / 2 (commit 69f7976 and before). Its source then rested 0.94 to 1.10 V
above ground, and the tail, 4 um by 1 um at that time, had 57 to 146 mV across it against a saturation voltage of 176
to 310 mV, so it was in triode at every corner. Operating points with clk_out held at vdd / 2 gave 3.98 uA at ss,
1.14 V and -40 C, where the mirror gives 5.4 uA, so the tail followed vdd and the input level instead of the bias.
This came from the schematic. A first fix (commit f903340) sensed avg and ref at 0.8 of mid-supply, widened the tail
and the pair to 32 um and raised the integrator to 4.7 pF. At the slow corner its tail held 67 mV over its saturation
voltage (0.225 V against 0.158 V), but the pair's 380 fF of gate capacitance on avg moved the ladder's pole down to
11 MHz. At ss, 1.14 V and -40 C with the 0.36 V drive the loop then rang with a period near 110 ns and did not settle
in 1200 periods, and its tail dipped about 20 mV into triode on every cycle (`signoff sim signoff/nermash.toml dcc
--corner slow --samples 0` at commit f130a3c, schematic). The pair is now back at 8 um and senses at vdd / 3, which
leaves the tail 121 mV or more above its saturation voltage in every run of section 3, and the integrator is 2.5 pF.
