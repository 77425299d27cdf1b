# VBUF swing

## 1 Design

vbuf sets its tail currents by a replica loop, so the CML swing follows vdd and not the bias current. A replica
branch of sixteen load units in series carries a sixteenth of the divider buffer's tail current through a fully
switched input device. A five-transistor amplifier compares the replica's output with a reference of 0.67 vdd and
drives every tail gate, so each load drops 0.33 vdd when its side carries the whole tail current.

## 2 Failures

The swings of vbuf's outputs are listed below for each version of the cell. The figures are the least and greatest
single-ended swing over the 16 bands at vtune 0.6 V.

| Version | Loads              | Corner | div_p, div_n (V) | out_p, out_n (V) | Cause of the miss                          |
|---------|--------------------|--------|------------------|------------------|--------------------------------------------|
| 1       | 25 fF stand-ins    | tt     | 0.297 to 0.381   | 0.299 to 0.385   | 10 µm pairs at 2 mA do not switch fully    |
| 2       | div23_first, retime | slow  | 0.214 to 0.227   | 0.328 to 0.357   | 254 Ω loads against about 250 fF of clock gates |
| 3       | div23_first, retime | slow  | 0.272 to 0.299   | 0.289 to 0.319   | incomplete switching and RC loss at 125 °C |

The clock inputs of div23_first and retime contain eight 20 µm clocked pairs between them on each line, which is about
250 fF with the wires.

## 3 Fix

The divider buffer drives its loads through 109 Ω units with 3.6 mA at tt, and its input pair is 48 µm wide, so it
switches fully on the tank swing at the slow corner. The output buffer uses four units in series at a quarter of the
current, because outbuf's AC-coupled input is light. The target swing was raised from 0.30 vdd to 0.33 vdd to cover
the remaining loss at 3.1 GHz. The final cell gives the swings below, with the same loads and measure as above.

| Corner | div_p, div_n (V) | out_p, out_n (V) | High level (V) | Power (mW) |
|--------|------------------|------------------|----------------|------------|
| tt     | 0.363 to 0.382   | 0.371 to 0.393   | 1.196          | 5.83       |
| slow   | 0.308 to 0.330   | 0.324 to 0.349   | 1.138          | 4.47       |
| fast   | 0.401 to 0.415   | 0.407 to 0.421   | 1.256          | 7.12       |
