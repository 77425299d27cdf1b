# Charge pump output compliance

## 1 Design

The pump takes icp_ref from pump_ref into an NMOS diode of 32 fingers. A bank of the same fingers has a leg of 58
fingers that is always on and seven legs of 5, 6, 6, 7, 7, 8 and 9 fingers, each switched by one line of a thermometer
decode of icp[2:0] in kit gates (or3, or2, a21o, or2 with and2, and2, and3, and icp2 itself for the fourth leg). Codes 0
to 7 therefore take 58, 63, 69, 75, 82, 89, 97 and 106 fingers, a geometric ladder with steps of 8.4 to 9.5 %, and
pump.md gives the reasons for that range. The bank runs a PMOS reference stack, and a copy of that stack feeds an NMOS
reference stack. Both stacks are self-biased cascodes, where an rppd resistor between the two gates sets the main
device's drain voltage. The UP and DN sources are four times their reference. The bleed source is half of the NMOS
reference, which is Icp / 8 from the same code.

Both sources run all the time and are steered by switch pairs, to cp_out by up (upb on the PMOS gate) and dn, and
otherwise to a dummy node that a unity-gain follower of cp_out and 2 pF hold at the output's voltage (section 6).
vtune_force pulls every gate line to its rail, so no source conducts, and connects a switched 5 k divider to cp_out.

## 2 Failure

The first sizing (PMOS sources 32 µm by 0.5 µm with cascodes of 32 µm by 0.3 µm, 8 µm switches) lost 26 % of the UP
current at cp_out = 0.9 V at the slow corner and 10 % of the DN current at 0.3 V.

## 3 Cause

At ss, 1.14 V and 125 °C the PMOS ran at 0.7 V of gate drive in strong inversion, the UP switch dropped 67 mV and
the cascode was left 67 mV, so it ran in triode. The NMOS cascode of 0.2 µm length had too little gain, and the DN
current rose by 6 % from 0.4 to 0.8 V.

## 4 Fix

The PMOS devices were made four times wider (128 µm output source and cascode), the switches 32 µm (UP) and 16 µm
(DN), the NMOS devices twice as wide with cascodes of 0.4 µm, and the NMOS gate resistor was raised from 1.6 k to 2.4 k. The
currents of the first bank at its code 3, with 16 µA of icp_ref into cp_out held by a source, are listed below.

| Corner | UP at 0.5 V (µA) | UP at 0.9 V (µA) | DN at 0.3 V (µA) | DN at 0.6 V (µA) |
|--------|------------------|------------------|------------------|------------------|
| tt     | 216.8            | 211.3            | 216.4            | 221.3            |
| slow   | 207.7            | 197.1            | 205.7            | 212.2            |
| fast   | 231.0            | 225.7            | 231.6            | 235.7            |

Between 0.3 and 0.9 V each source stays within 5 % of its value at mid supply at every corner.

## 5 Current over the codes

The bank of section 1 replaced a binary one (19 fingers on, 2, 4 and 8 switched, 152 to 264 µA in 16 µA steps), whose
steps fell from 10.5 % to 6.5 % of the current and whose range did not reach the smallest currents that the measured
oscillator gain needs. The static currents of the new bank at tt, with pump_ref feeding the pump and cp_out held by a
source, are listed below in µA, from a scratch deck of pump_ref and cp (schematic, RSET of 91.7 µm). The mismatch is UP
less DN over their mean.

| Code | UP at 0.35 V | UP at 0.6 V | UP at 0.85 V | DN at 0.35 V | DN at 0.6 V | DN at 0.85 V | Mismatch at 0.35 / 0.6 / 0.85 V (%) |
|------|--------------|-------------|--------------|--------------|-------------|--------------|-------------------------------------|
| 0    | 118.8        | 118.2       | 115.4        | 120.3        | 125.1       | 126.1        | -1.2 / -5.7 / -8.8                  |
| 1    | 129.4        | 128.8       | 125.9        | 130.8        | 135.5       | 136.5        | -1.1 / -5.1 / -8.1                  |
| 2    | 142.0        | 141.4       | 138.3        | 143.3        | 147.9       | 148.8        | -0.9 / -4.5 / -7.3                  |
| 3    | 154.4        | 153.8       | 150.7        | 155.6        | 160.1       | 160.9        | -0.7 / -4.0 / -6.6                  |
| 4    | 168.8        | 168.2       | 164.9        | 169.8        | 174.1       | 174.9        | -0.6 / -3.5 / -5.9                  |
| 5    | 183.0        | 182.3       | 178.9        | 183.8        | 187.9       | 188.7        | -0.5 / -3.0 / -5.3                  |
| 6    | 198.9        | 198.3       | 194.8        | 199.7        | 203.6       | 204.3        | -0.4 / -2.6 / -4.8                  |
| 7    | 216.6        | 215.9       | 212.3        | 217.1        | 220.9       | 221.6        | -0.3 / -2.3 / -4.2                  |

The DN source exceeds the UP source towards 0.85 V, where the PMOS cascode has the least headroom. The lowest codes are
worst. The cascode gate offset across RP falls with the current and is the likely cause there, but it has not been
isolated. The pump bench measures the currents as
they switch, from the mean output current against the ref-to-div delay, and finds larger differences at code 7 (see
pump.md). RSET is set for the switched value, because that is the current the loop sees. With the dummy node on the
rppd divider the switched mean was about 5 % below the static mean, because each edge shared the steered node's charge
with cp_out. With the follower of section 6 the two agree within 1 % at code 7 (219.0 µA at tt), and RSET has not
been set again (pump_dummy.md).

## 6 Dummy node follower

The dummy node is driven by a unity-gain follower of cp_out, so each steered node (upc, dnc) stays at the output's
voltage whichever way its source is steered and carries no charge into the filter at an edge. The follower is two
single-stage transconductors with complementary inputs, whose output currents sum on the dummy node. The node's 2 pF
(CD) is the only compensation and takes the DN charge of each UP window, about 0.25 pC at code 7, which the follower
returns within the period. Both tails are mirrored from the pump's own gate lines (ng and pg), so the follower's current
follows the code, en and vtune_force with the sources it serves, and no pin is added. While vtune_force is high both
tails are off and the dummy node floats, as the sources are off too.

The devices are listed below. Every name starts with MBF, so the noise estimate can tell the follower's devices from
the sources'.

| Device     | Type | W / L (µm) | Fingers | Gates            | Purpose                                                    |
|------------|------|------------|---------|------------------|------------------------------------------------------------|
| MBF0       | NMOS | 32 / 0.5   | 8       | ng               | Tail of the NMOS pair, Icp / 2 (twice MNA0)                |
| MBF1, MBF2 | NMOS | 32 / 0.5   | 4       | cp_out, dummy    | NMOS pair, W/L 64 near weak inversion                      |
| MBF3, MBF4 | PMOS | 64 / 0.5   | 8       | pload            | Mirror load, low gate drive keeps MBF1 saturated at 0.9 V  |
| MBF5       | PMOS | 64 / 0.5   | 8       | pg               | Tail of the PMOS pair, Icp / 2 (twice MPA0)                |
| MBF6, MBF7 | PMOS | 64 / 0.25  | 8       | cp_out, dummy    | PMOS pair, W/L 256, bulk on its tail                       |
| MBF8, MBF9 | NMOS | 64 / 1     | 8       | nload            | Mirror load, long for output resistance                    |
| CD         | MIM  | 36 / 36    |         |                  | 2 pF on the dummy node                                     |

At 1.14 V and tt the NMOS pair needs about 0.45 V at its gates and the PMOS pair stops near 0.55 V, so one pair or
both follow cp_out from 0.3 to 0.9 V, with a low-frequency gain of 0.83 or more at tt, ss and ff and at -40 and
125 °C. The tail of each pair carries half the code's current (about 100 µA at code 7, tt), so either pair alone can
deliver the mean load of the dummy node in lock (the bleed, Icp / 8, plus the UP and DN mismatch) with room for the
pump bench's sweep, where the load reaches about a quarter of Icp.

The figures below come from scratch decks of pump_ref and cp at code 7 and 1.14 V (schematic, cells of commit
ef6cb17), with the detector idle, so both sources feed the dummy node and their own mismatch is part of the load.
The offset is dummy less cp_out, with nothing more drawn and with 40 µA drawn from the dummy node, about the mean
load in lock.

| Process, temperature | Offset at 0.3 / 0.6 / 0.9 V (mV) | With 40 µA drawn (mV) | Bandwidth at 0.3 / 0.6 / 0.9 V (MHz) | Current at 0.35 / 0.6 / 0.85 V (µA) |
|----------------------|----------------------------------|-----------------------|---------------------------------------|-------------------------------------|
| tt, 27 °C            | 6.3 / -7.7 / -24.8               | -17.7 / -26.2 / -57.0 | 108 / 145 / 64                        | 209 / 236 / 151                     |
| ss, 125 °C           | 8.3 / -9.3 / -31.7               | -21.2 / -33.7 / -71.1 | 77 / 100 / 33                         | 197 / 222 / 152                     |
| ss, -40 °C           | 4.0 / -5.8 / -22.6               | -28.6 / -25.3 / -55.7 | 71 / 130 / 68                         | 131 / 166 / 116                     |
| ff, -40 °C           | 5.4 / -6.8 / -20.5               | -13.0 / -20.7 / -45.3 | 153 / 209 / 100                       | 244 / 272 / 169                     |
| ff, 125 °C           | 7.8 / -10.8 / -33.4              | -12.7 / -29.5 / -58.4 | 120 / 145 / 64                        | 294 / 317 / 252                     |

The bandwidth is the frequency at which the closed loop's gain from cp_out to the dummy node falls to 0.707, and the
response has no peak above its low-frequency gain (0.83 to 0.98) at any point. The current is the follower's supply current. At code 0 the
current falls with the code (157 µA at 0.6 V, tt) and the offsets stay within a few millivolts of code 7. The
follower adds 50 to 105 fF to cp_out (C2 is 2.6 pF), against 54 to 61 fF for the old cell's switches at tt.

The offset from mismatch is about 1.2 to 1.4 mV (one sigma) over 10 fixed-seed samples at tt, 1.2 V, with both sources
steered to cp_out so that the dummy node carries no load (systematic 5.8, -4.2 and -10.9 mV at 0.35, 0.6 and 0.85 V).
Pelgrom's law with the kit's figures (3.9 mV µm for NMOS and 2.2 mV µm for PMOS threshold) gives 1.5 mV for the NMOS
pair with its load and 1.0 mV for the PMOS pair with its load. The steered nodes hold about 0.14 pF (the old cell's
leak of 17 µS times the 8 ns period), so 10 mV between the dummy node and cp_out shares 1.4 fC each period, 7 ps of
static offset at code 7. The follower's offsets therefore move the pump's static offset by tens of picoseconds and
its spread over vtune by less.
