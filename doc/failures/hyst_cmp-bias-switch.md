# hyst_cmp: PMOS bias switch never turned on

## Symptom

The comparator drew 0.23 uA and did not follow 5 mV steps at tt (bench `hyst_cmp`, schematic).

## Cause

The switch between the bias diode (PB) and IBIAS was a PMOS with its gate at AVSS. The pfet_01v8 diode at 2 uA sits near 0.64 V at tt because of the long-channel threshold, so the switch saw less than its threshold and passed almost nothing.

## Fix

The switch is an NMOS gated by EN. PB and IBIAS stay below 0.7 V, so it has more than 1 V of gate drive at every corner.
