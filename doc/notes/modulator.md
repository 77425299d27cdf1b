# Modulator

## 1 Design

The modulator mash111 is a MASH 1-1-1 of three 24-bit first-order accumulators clocked by div_clk. Each stage adds
the registered residue of the stage before it, so no adder chains into another within a cycle. Stage 2 therefore sees
stage 1's residue one cycle late and stage 3 sees stage 2's two cycles late. The cancellation network delays carry1 by
two cycles and carry2 by one to match, and forms u = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3 in a register. The result
is u = z^-3 frac / 2^24 - z^-1 (1 - z^-1)^3 e3 exactly, where e3 is stage 3's residue over 2^24, and u runs from -3
to +4 in 4-bit two's complement. The theory is that of "Implementing a MASH 1-1-1 delta-sigma modulator in Verilog-A",
section 2.

The dither source is a 23-bit Fibonacci LFSR on x^23 + x^18 + 1 (period 2^23 - 1, checked by stepping it through a
whole period), seeded with all ones. When dither is high its top bit is added to stage 1 as a carry-in, which moves
the mean by half an LSB of the fraction at most.

divctl registers p = n_int + u - 16 on the same edge. Every register has an asynchronous active-low reset and the
design holds no initial block. Synthesis of mod_cosim in Yosys gives 112 flip-flops.

## 2 Interfaces

The ports of the two modules are listed below.

| Module  | Port    | Width | Direction | Meaning                                              |
|---------|---------|-------|-----------|------------------------------------------------------|
| mash111 | div_clk | 1     | in        | Divider output clock, rising edge active             |
| mash111 | rst_n   | 1     | in        | Asynchronous reset, active low                       |
| mash111 | dither  | 1     | in        | Adds the LFSR bit to stage 1 when high               |
| mash111 | frac    | 24    | in        | Fraction word, sampled on every rising edge          |
| mash111 | u       | 4     | out       | Signed modulator output, -3 to +4                    |
| divctl  | n_int   | 5     | in        | Integer part, 19 to 27                               |
| divctl  | u       | 4     | in        | Signed modulator output                              |
| divctl  | p       | 4     | out       | Divider code, ratio 16 + p                           |

The reset values are listed below.

| Register         | Reset value            |
|------------------|------------------------|
| Accumulators     | 0                      |
| Carries, delays  | 0                      |
| u                | 0                      |
| p                | 8 (ratio 24), parameter P_RESET |
| LFSR             | 7FFFFF hex, parameter LFSR_SEED |

The d_cosim wrapper mod_cosim has one input vector and one output vector. The Icarus shim maps the d_cosim port
list onto each vector MSB first, so the first node of the d_cosim input list is din[31]. The bit map is given below.

| d_cosim position | Vector bit  | Signal        |
|------------------|-------------|---------------|
| 0                | din[31]     | div_clk       |
| 1                | din[30]     | rst_n         |
| 2                | din[29]     | dither        |
| 3 to 7           | din[28:24]  | n_int[4] to n_int[0] |
| 8 to 31          | din[23:0]   | frac[23] to frac[0]  |
| output 0 to 3    | p[3:0]      | p[3] to p[0]  |

## 3 Timing

A fraction word first sampled on edge k produces its first carry on edge k, reaches u on edge k + 3 and reaches p on
edge k + 4. The constant latency only delays a ratio change and does not affect the shaping. The registered p is a
plain nonblocking assignment, so in the co-simulation p leaves the d_cosim on the clock edge that the adc_bridge sees.

The clock-to-output delay from div_clk crossing vdd / 2 to p crossing vdd / 2 at the buffer outputs was measured in
tests/cases/modulator_cosim.sp at the typical corner (mos tt, 1.2 V, 27 °C) over 200 cycles. It contains the bridge
delays, the dac_bridge ramp of 50 ps and one sg13g2_buf_2 into 15 fF, and the adc_bridge adds up to one time step of
jitter. The runs are listed below, all with 686 bit changes.

| Clock source          | d_cosim delay | Maximum time step | Delay, min to max |
|-----------------------|---------------|-------------------|-------------------|
| Sine, as kept         | 1 ps          | 10 ps             | 104 to 118 ps     |
| Pulse                 | 1 ps          | 20 ps             | 107 to 111 ps     |
| Pulse                 | 1 ps          | 10 ps             | 113 to 118 ps     |
| Pulse                 | 10 ps         | 4 ps              | 113 to 117 ps     |

The real flip-flop's clock-to-output and the clock tree are not in these figures. The synthesized netlist must be
timed for them against the divider's read window.

## 4 Co-simulation

spice/modulator.sp holds the subcircuit below. Its CMOS inputs enter through one adc_bridge with both thresholds at
vsupply / 2, each output leaves through a dac_bridge of 50 ps edges into an sg13g2_buf_2, and each p pin carries a
15 fF cparasitic. Every bridge delay is 1 ps. The pins n0 and f0 are the LSBs.

| Item            | Value                                                        |
|-----------------|--------------------------------------------------------------|
| Pins            | vdd vss div_clk rst_n dither n0..n4 f0..f23 p0..p3           |
| Parameter       | vsupply, default 1.2, must be set to the corner's supply     |
| d_cosim model   | simulation="ivlng" sim_args=["./mod_cosim.vvp"] delay=1p     |
| Compiled model  | build/rtl/mod_cosim.vvp, linked into the run folder as mod_cosim.vvp |

ngspice lowers the case of every sim_args string, so the path must be relative, lower case and valid from the run
folder. The deck is run from the folder that holds mod_cosim.vvp and the kit's .spiceinit.

## 5 Verification

The tests in tests/test_mash.py were run with Icarus Verilog 13 and ngspice 45. The results are listed below.

| Test                                  | Case                                                      | Result |
|---------------------------------------|-----------------------------------------------------------|--------|
| RTL against the Python copy           | 8 words near 0, 0.5, 0.3 and 0.999 with dither off and on, n_int 19 to 27, 25,000 cycles each, u and p every cycle | Equal |
| RTL against the Python copy           | 0.3 switched to 0.999 at cycle 12,345, dither on          | Equal  |
| Known sequence                        | frac 2^23, n_int 23, first 12 edges                       | Equal  |
| Mean of u                             | 8 cases of 2^17 cycles, bound 5 / N + 2^-24               | Inside |
| Range of u                            | Same cases, and all of -3 to +4 seen for 0.3 dithered     | Inside |
| Shaping slope                         | 0.3 dithered, 2^18 cycles, 0.004 to 0.04 of div_clk       | 59.6 dB per decade against 54 to 66 |
| Slope estimator                       | White noise differenced 1, 2 and 3 times                  | 20, 40 and 60 dB per decade within 3 |
| Garbled trace                         | Short, long, non-numeric, dropped, truncated, empty lines | Raises |
| d_cosim in ngspice                    | 125 MHz kit-buffered clock, n_int 23, frac 2^23, dither on, 200 cycles, 2.3 min | Equal to the Python copy, p takes 6 to 9 |

## 6 Failures met

### 6.1 Trace ended by the simulator's own message

A plain $finish in the testbench makes vvp print a line on standard output after the last cycle, which the trace
parser rejects. The testbench ends with $finish(0), which prints nothing.

### 6.2 Shaping check blind to a misaligned cancellation delay

A copy of mash111 with carry2 delayed by zero cycles instead of one still gave 57.8 dB per decade over 0.004 to 0.04,
because the leaking first-stage residue is nearly periodic for a constant word and puts no power in that band. The
comparison of every cycle against the Python copy caught it from cycle 5 on. The slope test is therefore a coarse check
of the order only, and bit-exactness rests on the cycle comparison.

### 6.3 Time step too small at a pulse source breakpoint

The first co-simulation decks stopped with "Timestep too small" at a falling-edge breakpoint of the clock's pulse
source, at 24 ns with 2 ps steps, at 1.192 µs with a 4 ps maximum step and at 68 ns with 8 ps steps. ngspice 45 still
exits with status 0 after such an abort. Changing the d_cosim delay, the dac_bridge edges, minbreak or the
integration method did not remove it reliably. The deck below, which has no XSPICE device and no modulator, fails the same way at
64 ns, while it passes with a level-1 MOSFET in place of the kit cell, with a sine source, or with 2 ps, 5 ps or 10 ps
steps. The failure therefore comes from the kit's OSDI transistors meeting a source breakpoint on an unlucky time
grid, and which benches it hits cannot be told in advance.

```
pulse breakpoint with one kit cell
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
vdd vdd 0 1.2
xb y vdd vdd 0 sg13g2_inv_1
vclk src 0 pulse(0 1.2 4n 100p 100p 3.9n 8n)
rclk src clk 100
.option method=trap
.control
tran 8p 400n 0 8p
.endc
.end
```

The co-simulation deck now drives its clock buffer from a sine source, which has no breakpoints, and the test checks
that the transient reached its stop time and that ngspice printed no abort.
