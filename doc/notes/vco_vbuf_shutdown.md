# VBUF without bias

## 1 Failure

With en low the bias cell stops every ibias current and the oscillator stops, but vbuf kept drawing 4.95 mA at tt.
vbuf has no enable of its own and is meant to stop with its bias.

## 2 Cause

With no tail current in the swing amplifier, its tail node floats. Current from the PMOS mirror then flows through
both input devices into the tail-gate node and holds it at 0.53 V, so every buffer tail stays on.

## 3 Fix

A small detector watches ibias. A 1 µm sg13_lv_nmos on ibias holds node nobias low while bias flows, against a weak
PMOS pull-up, and once the bias stops nobias rises and a 2 µm NMOS grounds the tail gates. vbuf then draws 0.26 mA
with en low at tt, which is the reference divider and the amplifier's own leakage path. The detector draws about
1 µA in operation and leaves the swing loop alone.
