# VCO varactor gain

## 1 Failure

The first oscillator used only the accumulation-mode PMOS varactor (sg13_lv_pmos, 56 µm by 0.5 µm on each tank
node, source, drain and n-well on vtune, gate on the tank). Its gain fell by a factor of six across the tuning range.
The local slopes of band 0 at tt are listed below.

| vtune segment (V) | 0.30-0.35 | 0.35-0.45 | 0.45-0.60 | 0.60-0.75 | 0.75-0.85 | 0.85-0.90 |
|-------------------|-----------|-----------|-----------|-----------|-----------|-----------|
| Slope (MHz/V)     | 139       | 134       | 104       | 57        | 31        | 23        |

## 2 Cause

The tank sits at vdd through the coil, so the gate-to-well voltage runs from 0.9 V down to 0.3 V as vtune rises.
The accumulation capacitance changes fastest above about 0.6 V of gate-to-well bias and flattens toward depletion
below it, and the tank swing of about 0.25 V a side smooths this only partly.

## 3 Fix

An inversion-mode sg13_lv_nmos with rfmode=1 is placed beside the PMOS on each tank node, with its gate on the tank,
source and drain on vtune and bulk on vss. Its channel empties as vtune approaches vdd minus its threshold, which is
the upper half of the window where the PMOS flattens. The ratio of PMOS to NMOS gate area sets the balance. With
38 µm of PMOS and 14 µm of NMOS per side, both 0.5 µm long, the gain of the worst band moves by ±6.5 % inside 0.35 to
0.85 V at tt, ±10.0 % at slow and ±11.4 % at fast. The gain itself rises with frequency and corner, from 55 MHz/V
(band 15, slow) to 112 MHz/V (band 0, fast), so the spread over bands and corners is far wider than the spread
inside one band.

Note that the sg13_lv_nmos symbol has no rfmode field in its netlist format, so rfmode=1 set on it is dropped without a
warning. The NMOS varactors therefore use the kit's sg13_lv_rf_nmos symbol, which netlists the same model with
rfmode. The RF model moves the gain by about 7 % against the plain model.
