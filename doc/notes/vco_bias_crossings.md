# VCO amplitude at the crossing corners

## 1 Failure

The oscillator was run at the two crossings of the specified ranges, with bands 0, 7 and 15 and the same loads as its
bench. Both still oscillate and cover 2.925 to 3.075 GHz, but the tank amplitude follows the bias current over a
range of more than four to one. The results are listed below beside the signed-off corners.

| Case                   | Process | vdd (V) | Temperature (°C) | Tank swing (V pp, differential) | VCO power (mW) | div_p, div_n swing (V) |
|------------------------|---------|---------|------------------|----------------------------------|----------------|------------------------|
| tt                     | tt      | 1.20    | 27               | 0.90 to 1.23                     | 4.93           | 0.363 to 0.382         |
| Slow and cold          | ss      | 1.14    | -40              | 0.42 to 0.59                     | 2.61           | 0.244 to 0.296         |
| Fast and hot, low vdd  | ff      | 1.14    | 125              | 1.64 to 2.05                     | 7.80           | 0.344 to 0.357         |

At slow and cold the divider clock falls below the 0.3 V CML swing, and the local slope of band 0 falls from
108 MHz/V to 14 MHz/V between 0.6 and 0.9 V because the small swing no longer smooths the varactors' C-V curve.
At fast and hot each collector swings down to about 0.3 V, so the pair saturates on every peak.

## 2 Cause

The tail is a fixed mirror of the beta multiplier's 50 µA, and that current moves by about -45 % at slow and cold
and +65 % at fast and hot. The oscillator runs current-limited, so its amplitude moves with it.

## 3 Status

Not yet mended. The tail needs a current that does not follow the beta multiplier, either a reference of the form
k vdd / R in rppd like pump_ref or an amplitude loop that compares a peak detector on the tank with a fixed level and
sets the tail gate. Either change must be rerun at the three corners and at both crossings.
