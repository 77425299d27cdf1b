# Closed loop

## 1 Behavioural loop

The loop was first closed with every block on a stand-in of spice/behavioural.sp (ideal detector, pump and filter, a
phase-integrating oscillator) and a behavioural divider that shares the modulator's d_cosim instance
(benches/behavioural/loop_cosim.sv). `benches/loop.py --behavioural pfd,cp,lf,vco,vbuf,divider,support` runs it.
At ratio 24.3 with a 0.4 ns phase step it settled to a lock error of 3.2 ps, with no count error and no cycle of the
wrong sign, in 206 processor seconds (tt, behavioural).

## 2 Failures met

The behavioural divider gave no output, and the loop railed. The d_cosim shim maps the nodes of a bus to the Verilog
vector MSB first, so the clock and the reset had been swapped. The input lists are now written MSB first.

A second d_cosim instance for the divider stopped with "This VVP simulation has already run and can not be reused".
The Icarus shim holds one simulation in a process, so a deck has one d_cosim instance, and the behavioural divider
sits in a wrapper of its own beside the modulator.

The operating point failed with a singular matrix at the oscillator's phase node and at the pump output, and the
.ic presets of the filter were lost in the transient fallback, so vtune started near 0 V. The phase now integrates
in an XSPICE integrator with an initial value, and the ideal pump's current fades within 0.1 V of either rail, as a
real pump's does.

While the detector was held in reset, the bleed pulled cp_out down by Ibleed R1 (0.31 V), so the oscillator was
8 MHz off at release. The bench now enables the bleed together with the detector.

The reference was placed against divider edges taken from an open-loop run at the first vtune guess, and the
corrected vtune moved the divider by 0.3 ns in 40 ns, so the phase step came out at 80 ps instead of 400 ps. Two
open-loop runs are made: the first corrects vtune, and the second gives the edges at the corrected vtune.
