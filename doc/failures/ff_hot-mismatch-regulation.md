# Steady state at ff_hot: two mismatch samples lose regulation

## Symptom

In the `steady` runs at ff_hot with mismatch, sample 1 at 50 mA sat 10.7 % off 1.2 V with
100 mV of ripple and 28 % efficiency, and sample 2 at 100 mA sat 16.5 % off with 63 % efficiency.
The nominal ff_hot run at 50 mA regulates within 2.45 % at 89 % efficiency, and every sample at tt
and ss_cold stays within 2.2 %.

## Cause

Not found yet. The efficiency collapse points to current that bypasses the load, such as
cross-conduction in the power stage or a ratchet of the coil current, rather than to a shifted
threshold. The waveforms of these samples have not been read yet.

## Status

Open, and listed under vout_accuracy in `signoff/pending`. The next step is to read SW, GP, GN,
REQ and the coil current of ff_hot sample 1 at 50 mA.
