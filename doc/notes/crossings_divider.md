# Divider at the crossing corners

## 1 Runs

The four 2/3 cells and retime ran in the mmd bench (benches/mmd.py, commit 433ac5e) at the three corners and at the
two crossings of the specified ranges. The crossings are slow and cold (ss, 1.14 V, -40 °C, passives at wcs) and fast
and hot at low supply (ff, 1.14 V, 125 °C, passives at bcs). They were run with `signoff sim` and `--at temp=-40 --at
vdd=1.14` on the slow corner or `--at temp=125 --at vdd=1.14` on the fast corner, through a copy of
signoff/nermash.toml whose mmd bench lists div23_first, div23 and retime alone. The bench then takes its bias from a
current of the form k vdd / R in rppd, 50 uA at tt, which is the form that the bias cell is to take. Every figure
comes from the schematics with estimated wire loads.

The full runs count 41 divider periods at 3.075 GHz with p alternating 0111 and 1000, driven at the design minimum
clock of 0.35 V peak to peak on each side. The least swing and the highest frequency come from short runs of the
same deck (8 periods) with the source amplitude or the frequency stepped, made by a scratch script outside the
repository. The swing steps are the source amplitudes 0.34, 0.29, 0.24, 0.19 and 0.14 V peak to peak, and the
frequency steps 3.3, 3.5, 3.7, 3.9 and 4.1 GHz at the 0.40 V source. Each sweep stopped at its first failing step, and
the figure given is the last step that counted with no error. The input capacitance lowers the swing at the cells
by up to 7 % at the highest steps. At slow and at fast and hot, steps of 3.3, 3.2, 3.15 and 3.1 GHz followed with the
bench of commit 802eea4, which differs only in the end-of-run fix listed in section 3.

## 2 Results

These runs were made on the cells before the drawn div23_first's repair, which raised the currents of div23_first and
div23 and vbuf's swing (layout_div23_first.md sections 5 and 6), and they have not been run again since.

The table below lists the five points. The swing is the one read at the cells (div_p and div_n), and the currents
are the supply current of each cell without its bias input.

| Point                 | Count errors | Clock at the cells (mV) | Least swing that counts (mV) | Highest clock with no error (GHz) | Cell 1 (mA) | Each of cells 2 to 4 (mA) | Retime (mA) |
|-----------------------|--------------|-------------------------|------------------------------|-----------------------------------|-------------|---------------------------|-------------|
| Slow and cold         | 0            | 344                     | 151                          | 3.3                               | 3.59        | 1.30 to 1.32              | 2.32        |
| slow                  | 0            | 344                     | 287                          | 3.1                               | 3.65        | 1.33 to 1.35              | 2.39        |
| tt                    | 0            | 352                     | 112, the lowest step         | 3.9                               | 4.42        | 1.62 to 1.63              | 2.89        |
| fast                  | 0            | 348                     | 110, the lowest step         | 4.1, the highest step             | 5.37        | 1.96 to 1.98              | 3.50        |
| Fast and hot, low vdd | 0            | 357                     | 202                          | 3.3, the highest step run         | 4.70        | 1.73 to 1.75              | 3.11        |

The full runs at slow and cold and at slow used a source of 0.40 V, and the other three 0.41 V, which the bench uses
now. Both give the design minimum at the cells within the bench's 5 % check. The design minimum of 0.35 V holds at
every point with a margin of at least 18 % (slow), and the highest clock exceeds 3.075 GHz at every point. The slow
corner has the least speed margin, since the chain counts at 3.1 GHz and stops at 3.15 GHz there.

## 3 Failures

Every case below was met in the runs of section 1 or on the way to them, and is listed with its cause and fix or
the reason it stays.

| Case | Seen in | Cause | Fix or listing |
|------|---------|-------|----------------|
| No modout from cell 1 at slow, with the bias of the form k vdd / R and 0.35 V of clock | mmd bench deck at slow, cells of commit d199875 | The tails fell to 0.83 of their tt current while the swing held, and the clock amplifier and the F output of cell 1 no longer settled within a period | Mended in commit a31802e and trimmed in 433ac5e, see the note on the divider |
| No div_clk at slow with a source of 0.29 V (about 240 mV at the cells) | Swing step at slow | The chain's margin at ss, 1.14 V and 125 °C ends between 240 and 287 mV | Listed. It lies below the design minimum, which the vco bench holds vbuf to |
| No div_clk at 3.15 GHz at slow | Frequency steps at slow | The cells' speed at ss and 125 °C with 0.83 of the tt current | Listed. The specification needs 3.075 GHz, but the margin is under 3 %, and the extracted cell's stretch row (div_fmax, 3.4 GHz) is not reached by the schematic |
| No count at 3.3 GHz at fast and hot | Frequency step at fast and hot | The bench's measurement stopped because a div_clk edge fell after the last clock edge of the run, so the step was not judged | benches/mmd.py drops that edge since commit 802eea4, and the step then counted with no error |
| No div_clk with sources of 0.19 V at fast and hot and 0.14 V at slow and cold (about 150 and 110 mV at the cells) | Swing steps | Far below the design minimum | Listed |
| Frequency steps above 3.3 GHz at slow and cold and above 3.9 GHz at tt | Frequency steps | Speed of the cells | Listed |
