# Loop bench on the extracted divider cell

## 1 Start of the ten transistor cycles at slow

With the extracted div23_first and vbuf's swing reference at 0.5 vdd in the whole IP, the ten-cycle deck at slow
failed at its start on all four solvers of the bench's list (fresh-clone CI run of commit 29260f5). ngspice reported
that the HBTs' temperature limiting function received NaN during the operating point, and the first time step then
failed at x_vco.xq1. Moving vtune's preset by 0.5 mV either way, an offset on the tank, gear integration and longer
iteration limits all failed the same way on a scratch copy of that deck. The same deck started with the old vbuf and
the schematic divider, but not with either change alone, so the start depended on the netlist and not on one cell.

A nodeset of the two HBTs' thermal nodes at no temperature rise (`.nodeset v(xip.x_vco.xq1.t)=0
v(xip.x_vco.xq2.t)=0`) started the deck at once, and benches/loop.py now writes it into every deck that holds the
transistor oscillator. A nodeset only guides the first Newton step, so the operating point it reaches is the one it
would reach from any other guess.

## 2 Time step of the whole IP

In the next fresh-clone run (commit a4dfb01) the loop bench at slow ran past its 45 minutes: its start run at
3.075 GHz took 26 minutes of wall time for 14 ns, and at tt in the run before the same run had taken 1920 processor
seconds against 186 s for the start at 2.925 GHz. The first 3 ns of the slow start deck took 332 processor seconds
with Magic's extracted div23_first and 17.5 s with its schematic. Scratch copies of that deck located the cause in the
extraction's smallest couplings: the deck took 13.9 s with the capacitors under 0.1 fF removed and 18.1 s with every
capacitor of the cell removed, but 358 s with the floating nets tied down harder and 437 s with gear integration.

Magic's netlist holds 176 couplings under 0.1 fF, down to 1 aF, which sum to 4.8 fF of the cell's 318 fF. Each is
now replaced by the same capacitance from each of its two nets to vss (layout/extracted.py, `make extracted`), so no
capacitance is dropped, and both configurations simulate that netlist through their `extracted` key. The 3 ns took
11.5 s with it. The drawn cell's own bench gave the same figures on it as on Magic's netlist (count 0 at every
corner, highest clock 3.4 GHz at slow and 4.0 GHz at tt and fast).
