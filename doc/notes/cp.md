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
otherwise to a dummy node that an rppd divider and 2 pF hold near vdd / 2. vtune_force pulls every gate line to its
rail, so no source conducts, and connects a switched 5 k divider to cp_out.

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

Between 0.3 and 0.9 V each source stays within 5 % of its value at mid supply at every corner. The dummy node is
held by a divider and not by a buffer that follows cp_out, so the switch node shares charge with cp_out at every
edge in proportion to the difference between cp_out and vdd / 2. This moves the static offset with vtune, which the
pump bench measures at 0.35, 0.6 and 0.85 V (pump.md).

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
pump.md). The switched mean is about 5 % below the static mean, because the sweep includes the charge that each edge
injects and shares with the dummy branch. RSET is set for the switched value, because that is the current the loop
sees.
