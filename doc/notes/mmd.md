# Multi-modulus divider

## 1 Design

The divider is a chain of four 2/3 cells in CML. Cell 1 (div23_first) is clocked by the vbuf divider output at the
oscillator frequency, and cells 2 to 4 (div23) are clocked by the output of the cell before them. Every cell holds
two rising-edge flip-flops and one gate, all on the cell's own clock:

- F, the prescaler flop, with F <= NOT F OR Y. Its output is the cell's out.
- M, the modulus flop, with M <= modin AND NOT F. Its output is the cell's modout.
- Y, the swallow gate, with Y = M AND p.

M is high for one clock period of its own cell in every division cycle, and it rises two clock periods after modin
rises. When p is set, Y holds F high for one more clock period, so the cell divides by 3 once in the division cycle.
The ratio of the chain is 16 + p[3:0], and the divider output is the modout of cell 1. The modin of cell 4 is tied
to the rails (modin_p to vdd, modin_n to vss), so it is always active. The cells expect modin at CML levels or at
the rails, and only modin_n is read.

The logic functions sit in the sampling stage of each master latch. Two input devices in parallel on one side are
compared with vref on the other, which gives a NOR without a second level of stacking. vref is set at mid swing by a
load of twice the latch value carrying a quarter of a latch tail. The clock switches below the latches work in
triode with their gates at CML level, and the off switch turns off only when the clock swing is at least 0.4 V. That
is more than the 0.25 V that vbuf delivers, so each cell starts with a clock amplifier, a differential pair with rppd
loads that gives 0.5 to 0.55 V. The p input is
level-shifted inside the cell by a CMOS inverter and a small differential pair with loads four times those of a
latch.

The cells are sized from a unit of 50 uA, which is also the bias current that each cell mirrors. Every latch load is
set for 0.45 V of swing at its nominal tail current, so the swing stays near 0.36 V when the bias is 20 % low. The
output latch of F runs at 1.5 times the current of the others because it carries the wire and the next cell's clock
amplifier. The currents are listed in the table below.

| Cell        | Latch tail | Output latch | Clock amplifier | Gate, vref, p | Clock            |
|-------------|------------|--------------|-----------------|---------------|------------------|
| div23_first | 400 uA     | 600 uA       | 1.6 mA          | 400 uA        | 3.075 GHz        |
| div23       | 200 uA     | 300 uA       | 500 uA          | 200 uA        | 1.6 GHz and below |

## 2 Timing of p

Every cell reads its p bit at a single clock edge, the one that ends its modout pulse, where Y decides whether F
stays high. Cell 1 reads last, on the oscillator edge that also ends its modout pulse. The retime flop samples the
modout of cell 1 on exactly that edge, so div_clk rises one retime delay after the last read. Cells 2 to 4 read on
the rising edges of the outputs that clock them, which come earlier in the division cycle, cell 4 first.

The p produced at div_clk edge n is therefore read in the next division cycle, and it sets the length of the period
that starts at div_clk edge n + 1. This latency of one divider cycle is the same for all four cells, and the loop must
account for it. The new p must arrive after div_clk (hold, met by the retime and register delays) and before the read
of cell 4 in the next cycle, which is several nanoseconds later at ratio 20. No cell needs a latch of its own for p.

## 3 Retime

The retime cell samples the modout of cell 1 with a CML flop on the same vbuf clock as cell 1, behind its own clock
amplifier. A second flop and a CML OR stretch the one-period pulse to two oscillator periods (650 ps at 3.075 GHz),
because the kit flip-flop needs a clock high time of 176 ps at its slow corner. A differential pair with a PMOS mirror
and two inverters converts the result to CMOS. The rising edge of q follows the oscillator edge that samples the
pulse.

## 4 Results

The bench (benches/mmd.py) drives vbuf with a sine tank stand-in of 0.35 V amplitude through 100 ohm and takes its
bias from the bias cell. p is made by a kit flip-flop toggling on div_clk and kit buffers, as in the loop. The
figures below are from the schematic with estimated wire loads.

| Figure       | tt    | slow  | fast  | Unit |
|--------------|-------|-------|-------|------|
| count_errors | 0     | 0     | 0     |      |
| periods      | 41    | 41    | 41    |      |
| ratio_min    | 23    | 23    | 23    |      |
| ratio_max    | 24    | 24    | 24    |      |
| mmd_mw       | 14.0  | 14.5  | 14.7  | mW   |
| clk_to_q_ps  | 319   | 369   | 278   | ps   |
| q_to_p_ps    | 301   | 425   | 220   | ps   |
| p_to_read_ps | 5220  | 5081  | 5319  | ps   |
| cpu_s_per_ns | 1.38  | 1.36  | 0.95  | s/ns |

mmd_mw is the supply power of mmd and retime together. clk_to_q_ps runs from the oscillator edge that samples the
modout of cell 1 to the rising edge of q. q_to_p_ps runs from div_clk to the change of p3 through the toggle flop and
its buffer. The last read (cell 1) comes clk_to_q_ps before div_clk, so its hold margin is the sum of the two.
p_to_read_ps runs from that change to the next fall of the modout of cell 4, which comes one clock-to-output delay
after the earliest read of the next cycle, so the setup margin is that figure less the delay. cpu_s_per_ns depends on
the load of the shared machine, and a run at one corner takes 5 to 8 minutes.

## 5 Other ratios, frequency and bias

Short runs of nine periods used the bench deck with the p pattern, the clock or the bias changed. They are not part of
the sign-off bench. Every run below had no count error except those marked as failing.

| p pattern      | Ratios   | Clock     | Bias               | Corners        | Result            |
|----------------|----------|-----------|--------------------|----------------|-------------------|
| 0000 and 1111  | 16, 31   | 3.075 GHz | bias cell          | tt, slow, fast | 0 errors          |
| 0100 and 1100  | 20, 28   | 3.075 GHz | bias cell          | slow           | 0 errors          |
| 0111 and 1000  | 23, 24   | 3.15 GHz  | bias cell          | slow           | 0 errors          |
| 0111 and 1000  | 23, 24   | 3.3 GHz   | bias cell          | slow           | fails, modout of cell 1 stays low |
| 0111 and 1000  | 23, 24   | 3.075 GHz | 70 uA bench sources | slow          | 0 errors          |
| 0111 and 1000  | 23, 24   | 3.075 GHz | 40 uA bench sources | fast          | 0 errors          |
| 0111 and 1000  | 23, 24   | 3.075 GHz | 30 uA bench sources | fast          | fails, no output  |

The runs with ratios other than 23 and 24, and the run at 3.15 GHz and 3.3 GHz, were made with a latch swing of
0.38 V before it was raised to 0.45 V. The bias cell delivers 51 uA at tt, 60 uA at slow and 48 uA at fast into a
cell's diode. The CML swing is the tail current times an rppd load, so it follows the bias current. With the earlier
0.38 V swing the chain stopped at 0.8 of the nominal current at the fast corner, because the NOR inputs no longer
steer against vref. At 0.6 of the nominal current the chain still stops with the present 0.45 V swing. With the
bias cell the bench passes at all three corners, but a cell that holds its swing by a replica loop, as vbuf does, is
needed before the divider can take the full spread of the bias.

## 6 Design failures

| Failure | Cause | Fix |
|---------|-------|-----|
| Cell 1 divided by 2 whatever p was | The first latch used 1 um fingers at 0.13 um, whose halo and narrow-width threshold left the devices far too weak. The hold switch needed 0.9 V of Vgs, the tail node fell to 0.3 V and the off switch stayed on. | Devices widened with 4 um fingers, clock switches made wide enough to keep the tail node near 0.3 to 0.4 V |
| Clock pair behind NMOS followers stopped at 3 GHz | The followers slewed the gates of the clock pairs at 1.2 V/ns on 240 uA and gave 0.2 V of clock | Followers removed, triode switches at CML level kept |
| No output with the real vbuf | vbuf gives 0.25 to 0.27 V of swing, and the triode switches need 0.4 V to turn off | A clock amplifier in every cell and in retime |
| Cell 1 missed modin at the slow corner | M <= modin AND F left one oscillator period for cell 2 to answer, and its answer took longer at 125 C | M <= modin AND NOT F, which gives two periods, with F held high instead of low for the swallow |
| Cell 1 modout stayed low at the slow corner | F fell too slowly on its loaded output to be seen by M within half a period | Output latch of F at 1.5 times the current, output wire estimate 15 fF with 5 fF more in mmd |
| No output at 0.8 of the nominal bias at the fast corner | The swing follows the tail current (section 5), and 0.3 V was too little for the NOR gates | Latch swing raised from 0.38 V to 0.45 V |
| No output at 0.6 of the nominal bias | The swing falls to 0.27 V | Open, a swing held by a replica loop is needed |
