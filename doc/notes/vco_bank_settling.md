# VCO band switching

## 1 Failure

In the first tuning run the bench moved from band 7 to band 8 and measured 3.176 GHz at vtune 0.3 V, well above the
band's own curve, which it reached only at 0.45 V. The band's gain came out negative (-173 MHz/V) and the least
overlap became -43 %. Bands 4 and 12, which also switch on a higher bit, showed the same error at 0.3 V.

## 2 Cause

The plates between each bank capacitor and its switch were held only by 10 kΩ of rppd to the inverted bit. When a bit
was set, the plates had to discharge from vdd through that resistance before the switch had any gate drive. For bit 3
that is about 0.8 pF against 10 kΩ, or 8 ns, against 1.5 ns of settling in the bench.

## 3 Fix

Each plate has a 1 µm sg13_lv_nmos pull-down gated by its bit, so a switch turns on within a fraction of a
nanosecond. The resistors were halved to 5 kΩ, which still costs little tank Q. A cleared bit still relies on the
resistors to pull its plates up, but its switch is off at once and only the residual junction capacitance settles,
so the bench waits 2 ns after every band change. The first point after a change of bit 3 (band 8 at 0.3 V) still reads
about 1 MHz high at tt. Band search dwells 50 ns on a band and is not affected.
