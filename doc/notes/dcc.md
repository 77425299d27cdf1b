# Output buffer and duty-cycle corrector

## 1 Design

The output buffer (outbuf) takes the CML pair out_p/out_n from vbuf. out_p is coupled through 54 fF of MIM into an
inverter that is self-biased at its own trip point by a 39 k rppd feedback resistor, and three more inverters of the
same size bring the clock to full swing. out_n sees an identical coupling network and inverter, so vbuf is loaded
evenly. The duty cycle is then set in a starved inverter. Its rising edge is charged by a fixed 200 uA (four units of
the cell's ibias), and its falling edge is discharged by an NMOS whose gate is vthr. A higher vthr makes the falling
edge of that stage faster, so the duty cycle of clk_out rises. Two further inverters square the slow edges, and the
last one (12 um NMOS, 26 um PMOS) drives clk_out into the 100 fF load and the estimated 20 fF of wire.

The corrector (dcc) filters clk_out in two rppd and MIM sections (20 k with 45 fF, then 10 k with 200 fF) to the node
avg, and compares it with half the supply from a divider of two 20 k rppd resistors. The error amplifier is a PMOS pair
(8 um by 2 um, in its own well) with an NMOS mirror load and an 8 uA tail mirrored from ibias. It integrates on 8 pF at
vthr, which gives a crossover near 5 MHz at the typical corner. The mirror devices are sized in strong inversion so
that their gate voltage follows vthr over the corners. The systematic offset is then below 1 mV at the settled vthr of
every corner, and below 3 mV over vthr of 0.5 to 0.65 V.

When en is low, the tail is opened and a transmission gate ties vthr to the gate of the cell's own bias diode. The fall
device in outbuf is four times that diode and carries four times its current at that voltage, so the parked value
gives equal rise and fall currents in the starved stage. This is the neutral value of vthr.

## 2 Results

The figures below come from the dcc bench (benches/dcc.py) on the schematics with estimated wire loads, with the real
bias and vbuf cells, a 3.0 GHz differential sine of 0.35 V per side through 100 ohm into vbuf, and 100 fF on clk_out.
The open figure is taken with en low, and the corrected figure 240 ns after en rises, each over the whole periods of
20 ns at vdd / 2. A clock that does not toggle with en low reads 0 or 100 %.

| Corner                       | duty_pct | duty_open_pct | dcc_mw | vthr_v | settle_ns |
|------------------------------|----------|---------------|--------|--------|-----------|
| tt                           | 50.22    | 44.91         | 1.71   | 0.589  | 140       |
| slow                         | 50.61    | 51.64         | 1.41   | 0.650  | 57        |
| fast                         | 50.16    | 41.16         | 2.00   | 0.544  | 104       |
| ss, 1.14 V, -40 C            | 50.21    | 0             | 1.28   | 0.591  | 149       |
| ff, 1.14 V, 125 C            | 50.92    | 51.91         | 1.72   | 0.599  | 100       |

The cold crossing was run with an earlier length of the bench, which measures 170 ns after en rises.
With the source frequency changed to the band edges, the corrected figure was 50.62 % at 3.075 GHz at slow and
50.15 % at 2.925 GHz at fast.

The corrected duty cycle sits 0.2 to 0.9 % above 50 %. The loop holds the mean of clk_out at half the supply, and the
crossing duty differs from the mean because the edges are not symmetric about their midpoint. The amplifier's own
offset adds about 0.1 % at most.

Ten fixed-seed mismatch samples at the slow corner gave the duty cycles below.

| Seed | duty_pct | duty_open_pct | drift_pct |
|------|----------|---------------|-----------|
| 1    | 51.10    | 59.94         | -0.65     |
| 2    | 50.43    | 50.63         | 0.00      |
| 3    | 50.62    | 60.93         | -0.35     |
| 4    | 50.54    | 52.38         | -0.07     |
| 5    | 50.83    | 59.60         | -0.54     |
| 6    | 49.64    | 38.04         | 0.40      |
| 7    | 50.64    | 49.87         | 0.04      |
| 8    | 50.65    | 55.40         | -0.21     |
| 9    | 50.76    | 51.10         | -0.03     |
| 10   | 50.99    | 59.24         | -0.53     |

Every sample holds 48 to 52 %, but a sample whose open duty cycle is more than 8 % from 50 % has not settled when it
is measured, and its figure is still moving towards 50 %. drift_pct is the change of the corrected figure over the
last 50 ns, and for seeds 1 to 4 it was taken from the saved waveforms. At the slow corner and a high vthr the fall
device is no longer the slower path, so the duty cycle moves little with vthr and the loop's time constant grows to
about 80 ns. The 8 pF integrator that keeps the cold crossing stable sets this. A control whose gain varies less over
the corners is needed before the bench can settle every sample in its run.

## 3 Failures met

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
swing. Two more inverters were added. The loop then rang at that crossing with a 4 pF integrator, because the fall
device works near its threshold there and the duty cycle moved ten times faster with vthr than at tt. The integrator
was raised to 8 pF. A fixed fall current in parallel with the vthr device was also tried, to bound that gain, but it
left too little range at the slow corner, where the loop stalled at 52 %.

At ss, 1.14 V and -40 C the buffer still needs the corrector. With en low and vthr at its neutral value, clk_out does
not toggle there, and the loop starts it once en rises.
