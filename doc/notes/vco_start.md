# VCO start-up time

## 1 Design

The model starts the oscillator osc_start_s after the bias is up, so the vco bench measures the oscillator alone. Its
start-up run holds the bias enabled from time zero, sets band 15 at vtune 0.6 V, and raises the oscillator's own en
through 1 k at 2 ns. vbuf loads the tank, and its outputs carry the clock gates of div23_first and retime as 250 fF a
line. osc_start_s is the time from en crossing vdd / 2 to the middle of the first cycle whose differential
peak-to-peak reaches 90 % of the mean over the last 20 ns of the 50 ns run (nermash.swing).

Band 15 is used because its tank has the lowest parallel resistance, so it starts last. A simulated tank with no
imbalance never leaves its operating point, so a current of the tank's own thermal noise drives it. The bench sizes it
as 4kT / 230 Ω over the 25 GHz bandwidth of a seeded trrandom source with 20 ps steps, which is 1.3 µA rms at 27 °C.

## 2 Results

The start times are listed below (vco bench, schematic, commit 00e7c03).

| Corner | osc_start_s (ns) |
|--------|------------------|
| tt     | 11.8             |
| slow   | 19.5             |
| fast   | 8.2              |

The bias cell's own start from en is not part of this figure. ib_vco takes 107 to 155 ns over the three corners to
reach 90 % of its settled value (bias.md), and with the shared en of the IP the oscillator starts that much later.
