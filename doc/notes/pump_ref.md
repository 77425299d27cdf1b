# Pump reference offset

## 1 Design

An rppd divider sets vset near vdd / 4. A PMOS-input amplifier, biased by a 52 k rppd, drives an NMOS follower
that copies vset onto RSET, an rppd of the same 1 µm width as R1 of the filter. The follower's drain current leaves
through a PMOS mirror as icp_ref, so icp_ref is k vdd / RSET and Icp R1 follows the supply and stays constant over
the resistor corner. en low opens both resistor paths and pulls the gate lines to their rails.

## 2 Failure

The first amplifier, with 1 µm NMOS loads, put vr 13 mV below vset at every corner, a 4 % error in icp_ref.

## 3 Cause

The load on the output side sat at 0.8 V and the diode side at 0.45 V, so channel-length modulation of the short
loads unbalanced the mirror.

## 4 Fix

The loads are 4 µm long, which leaves 5.6 mV. The remaining offset is the same at every corner and is taken up in
RSET. RSET is 91.7 µm long, chosen so that the pump bench measures about 205.5 µA at code 7 at tt, where pump.md places
the ladder of codes. That is about 13.1 µA of icp_ref.
