# Charge pump output compliance

## 1 Design

The pump takes icp_ref from pump_ref into an NMOS diode of eight fingers, 2 µA a finger. A bank of the same fingers
sums 19 fingers always on and 2, 4 and 8 fingers switched by icp0, icp1 and icp2, so the bank current is
(19 + 2 code) times one finger. It runs a PMOS reference stack, and a copy of that stack feeds an NMOS reference stack.
Both stacks are self-biased cascodes, where an rppd resistor between the two gates sets the main device's drain
voltage. The UP and DN sources are four times their reference, so Icp is 152 + 16 code µA when icp_ref is 16 µA at
the nominal ratio. The bleed source is half of the NMOS reference, which is Icp / 8 from the same code.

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
currents measured at code 3 with 16 µA of icp_ref into cp_out held by a source are listed below.

| Corner | UP at 0.5 V (µA) | UP at 0.9 V (µA) | DN at 0.3 V (µA) | DN at 0.6 V (µA) |
|--------|------------------|------------------|------------------|------------------|
| tt     | 216.8            | 211.3            | 216.4            | 221.3            |
| slow   | 207.7            | 197.1            | 205.7            | 212.2            |
| fast   | 231.0            | 225.7            | 231.6            | 235.7            |

Between 0.3 and 0.9 V each source stays within 5 % of its value at mid supply at every corner. The dummy node is
held by a divider and not by a buffer that follows cp_out, so the switch node shares charge with cp_out at every
edge in proportion to the difference between cp_out and vdd / 2. This moves the static offset with vtune and is not
yet characterized.

## 5 Current over the codes

The static currents at tt with pump_ref feeding the pump and cp_out held at 0.6 V are listed below, with the supply
of pump and pump_ref together while both sources are steered to the dummy and the bleed is on.

| Code | UP (µA) | DN (µA) | Bleed (µA) | Supply (µA) |
|------|---------|---------|------------|-------------|
| 0    | 163.9   | 170.0   | 21.1       | 381         |
| 1    | 181.5   | 187.1   | 23.2       | 407         |
| 2    | 198.6   | 203.9   | 25.3       | 432         |
| 3    | 215.8   | 220.8   | 27.4       | 458         |
| 4    | 232.0   | 236.6   | 29.4       | 482         |
| 5    | 248.9   | 253.2   | 31.5       | 507         |
| 6    | 265.5   | 269.5   | 33.5       | 532         |
| 7    | 282.0   | 285.8   | 35.6       | 557         |

The pump bench measures the current as it switches, from the slope of the average output current against the
ref-to-div delay, and finds 198 µA at code 3 at tt. That is 9 % below the static mean of UP and DN. RSET in pump_ref
is set for the switched value, because that is the current that the loop sees. The cause of the difference has not
been isolated.
