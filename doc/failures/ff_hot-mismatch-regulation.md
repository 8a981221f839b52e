# Steady state at ff_hot: two mismatch samples lose regulation

## Symptom

In the `steady` runs at ff_hot with mismatch, sample 1 at 50 mA sat 10.7 % off 1.2 V with
100 mV of ripple and 28 % efficiency, and sample 2 at 100 mA sat 16.5 % off with 63 % efficiency.
The nominal ff_hot run at 50 mA regulates within 2.45 % at 89 % efficiency, and every sample at tt
and ss_cold stays within 2.2 %.

## Cause

Reading the records of those runs (signoff run of commit 7994b8c) showed that the pulses stopped
altogether: in sample 1 at 50 mA none came from 3.6 to 8.0 us, while Vout fell from 1.20 to
1.01 V at the rate the load sets. The figures were then taken over the recovery that followed,
with the coil at up to 194 mA, which is where the error and the efficiency came from. A gap of
that length matches the sequencer parking the converter and starting it again from OFF, and such
a park was seen directly in a wake run at tt into 100 mA (DRV_EN and PGOOD fell 2 us after PGOOD
had risen). Its cause was numerical: the kit flip-flops raced through at 1 ns clock edges and
default tolerances (sequencer-transistor-miscount.md). The short four-period records of the
mismatch samples fell inside the gap and its recovery.

## Fix

The bench clock now has 0.2 ns edges and runs until 1.6 us after PGOOD, and reruns show an exact
sequence. The stops did not go away with it: in the signoff run of commit af27230 a tt mismatch
sample at 50 mA stopped pulsing at 4.7 us, and in the run of commit e499441 two nominal 10 mA
runs stopped, while reruns of the same decks showed a correct sequencer. The park may have been
one cause among others; the one left open is in pulse_gen-charge-bound-lost.md.
