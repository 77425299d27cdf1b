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
triode with their gates at CML level, so the tail node sits near 0.45 V and the off switch stays about 0.3 V below
its threshold. That needs a clock swing of at least 0.4 V. Each cell therefore starts with a clock amplifier, a
differential pair with rppd loads that gives 0.5 to 0.55 V from the 0.25 V that vbuf delivers. The p input is
level-shifted inside the cell by a CMOS inverter and a small differential pair with loads four times those of a
latch.

The cells are sized from a unit of 50 uA, which is also the bias current that each cell mirrors. The output latch of
F runs at 1.5 times the current of the others because it carries the wire and the next cell's clock amplifier. The
sizes are listed in the table below.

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

| Figure       | tt | slow | fast | Unit |
|--------------|----|------|------|------|
| count_errors |    |      |      |      |
| periods      |    |      |      |      |
| mmd_mw       |    |      |      | mW   |
| clk_to_q_ps  |    |      |      | ps   |
| q_to_p_ps    |    |      |      | ps   |

## 5 Design failures

| Failure | Cause | Fix |
|---------|-------|-----|
| Cell 1 divided by 2 whatever p was | The first latch used 1 um fingers at 0.13 um, whose halo and narrow-width threshold left the devices far too weak. The hold switch needed 0.9 V of Vgs, the tail node fell to 0.3 V and the off switch stayed on. | Devices widened with 4 um fingers, clock switches made wide enough to keep the tail node near 0.45 V |
| Clock pair behind NMOS followers stopped at 3 GHz | The followers slewed the gates of the clock pairs at 1.2 V/ns on 240 uA and gave 0.2 V of clock | Followers removed, triode switches at CML level kept |
| No output with the real vbuf | vbuf gives 0.25 to 0.27 V of swing, and the triode switches need 0.4 V to turn off | A clock amplifier in every cell and in retime |
| Cell 1 missed modin at the slow corner | M <= modin AND F left one oscillator period for cell 2 to answer, and its answer took longer at 125 C | M <= modin AND NOT F, which gives two periods, with F held high instead of low for the swallow |
| Cell 1 modout stayed low at the slow corner | F fell too slowly on its loaded output to be seen by M within half a period | Output latch of F at 1.5 times the current, output wire estimate 15 fF with 5 fF more in mmd |
