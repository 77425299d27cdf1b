# Bias start-up time

## 1 Design

The bias is a beta multiplier with a K of 4 (MN2 has four times the fingers of MN1) and an 18.7 k rppd in MN2's
source, which sets 5 µA in each core branch at tt. Ten PMOS outputs of ten times the core mirror deliver 50 µA each.
A start-up device injects current into the core while vbn is low and is released once vbn rises. en low pulls the
PMOS gate line to vdd and vbn to vss and turns the start-up path off, so no branch conducts.

## 2 Failure

With 2 µm output devices the outputs reached 45 µA only 0.77 µs after en rose, which is more than the sequencer's
0.5 µs for bias start.

## 3 Cause

The ten outputs put about 2 pF of gate on the PMOS gate line, and the core charges it with its own 5 µA.

## 4 Fix

The output and core PMOS were shortened to 1 µm and the start-up device widened to 2 µm. The output current into
0.6 V and the time from en to 45 µA are listed below, with the other nine outputs loaded by diode-connected NMOS.

| Corner | Output at 0.6 V (µA) | Output at 0.9 V (µA) | Supply (µA) | en to 45 µA (ns) | Disabled supply (nA) |
|--------|----------------------|----------------------|-------------|------------------|----------------------|
| tt     | 50.6                 | 48.3                 | 520         | 273              | 3                    |
| slow   | 59.3                 | 50.4                 | 607         | 277              | 54                   |
| fast   | 47.6                 | 46.2                 | 491         | 262              | 1                    |

Note that the ten outputs alone take 0.6 mW at 50 µA and 1.2 V, so the bias is 0.62 mW at tt, 4 % above its
0.6 mW budget. At the slow corner the output falls by 15 % from 0.6 to 0.9 V, so a consumer whose diode sits above
0.7 V will see less than the table gives.
