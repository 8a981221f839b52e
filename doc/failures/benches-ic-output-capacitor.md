# Steady benches: output collapsed at the first time step

## Symptom

The first `steady` run at tt started with Vout at 1.2 V and showed 0 V one nanosecond later, with no
coil current. The converter then ran a full soft start instead of a steady state.

## Cause

The board had the 1 uF capacitor from VOUT to an ESR node and the 20 mohm ESR from there to ground.
The deck set both VOUT and the ESR node to 1.2 V with `.ic`, so the capacitor started with 0 V across
it, and the ESR node fell to ground through 20 mohm as soon as the transient released it.

## Fix

The ESR is now in series from VOUT and the capacitor sits below it to ground (the board capacitor
likewise), so `.ic v(vout)=1.2 v(vout_esr)=1.2` charges the capacitor to 1.2 V.
