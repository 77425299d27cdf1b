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

## 3 Fix

The tank and every CML stage now take vdd / 4 over rppd from the bias cell (bias.md), which moves by -14 % at slow and
the cold crossing, +18 % at fast and +6 % at the hot crossing, against -45 % and +65 % for the beta multiplier. vbuf's
swing target was raised to 0.40 vdd and its input pair widened, so the divider clock holds at least 0.35 V wherever
the tank is smallest (vco_vbuf_swing.md). The same three cases give the figures below (vco bench, schematic, commit
00e7c03), and crossings_osc.md has every figure of the five points.

| Case                   | Tank swing (V pp, differential) | VCO power (mW) | ck_p, ck_n least (V) | Lowest tank node (V) |
|------------------------|----------------------------------|----------------|----------------------|----------------------|
| tt                     | 0.833 to 1.222                   | 4.84           | 0.456                | 0.853                |
| Slow and cold          | 0.556 to 0.840                   | 3.43           | 0.404                | 0.899                |
| Fast and hot, low vdd  | 1.027 to 1.466                   | 5.27           | 0.428                | 0.736                |

The collectors no longer saturate at fast and hot, and the divider clock at slow and cold is above the cells' minimum.
The tank swing still moves by -33 % at slow and cold and by +40 % at the fast corner, because the coil is not rppd and
the tail mirror loses current at -40 °C. That spread is outside the ±25 % aimed for, and an amplitude loop on the tank,
which would hold it, is not built. The gain of band 0 at slow and cold now falls from 104 to 33 MHz/V between 0.6 and
0.9 V, where it fell to 14 MHz/V before.
