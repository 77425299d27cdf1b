# Blocks at the crossings of the ranges

## 1 Runs

Every block was run once, outside CI, at the two crossings that the specified ranges allow as well as at the three
signed-off corners. The crossings keep the process and passive corner of the signed-off corner nearest to them and
move the supply and temperature with `--at`. Each block was run in the shortest bench that holds it, on the
schematic with estimated wire loads.

| Point          | Process, passives | vdd (V) | Temperature (°C) |
|----------------|-------------------|---------|------------------|
| Slow and cold  | ss, wcs           | 1.14    | -40              |
| Fast and hot   | ff, bcs           | 1.14    | 125              |

The blocks, the bench and the note that holds the table of each are listed below.

| Blocks                        | Bench            | Table and failures                |
|-------------------------------|------------------|-----------------------------------|
| bias, vco, vbuf, vcomp        | vco              | crossings_osc.md                  |
| div23_first, div23, retime    | mmd              | crossings_divider.md              |
| pfd, cp, pump_ref, lf         | pump, lf         | crossings_pump.md                 |
| outbuf, dcc                   | dcc              | crossings_output.md               |

## 2 Results

Every block works at both crossings. The divider counts with no error at 3.075 GHz with the design minimum clock,
the oscillator covers 2.925 to 3.075 GHz with the overlap inside vcomp's window above 10 %, the pump holds its spur
below -54 dBc, and the corrector settles to 50.4 to 50.6 %. The items below are not met at a crossing, and each
stays listed in its note.

| Item                                              | Point                | Note                  |
|---------------------------------------------------|----------------------|-----------------------|
| Tank swing within ±25 % of tt (-33 %)             | slow and cold        | crossings_osc.md      |
| Oscillator gain falls to 9 to 33 MHz/V at 0.85 to 0.9 V | slow and cold   | crossings_osc.md      |
| Lowest frequency 1.4 % below 2.925 GHz, under the 1.5 % margin for a drawn tank | fast and hot | crossings_osc.md |
| Divider speed margin (3.3 GHz at both crossings, 3.1 GHz at slow) | both   | crossings_divider.md  |
| Pump's switched DN current 20.6 % above UP at 0.85 V | both             | crossings_pump.md     |
| Corrector's loop gain 28 times apart between the crossings | both        | crossings_output.md   |

The slow and cold crossing is held in CI by the dcc row duty_cycle_cold_drive. No other crossing runs in CI.
