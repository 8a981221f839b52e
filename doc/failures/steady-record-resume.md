# steady: a record stopped and resumed in chunks loses the sequencer state

## Symptom

A first version of the settled `steady` record ran the transient half an expected period at a
time (`stop when` on a time ramp, then `resume`), and ended the run once the last periods agreed.
At tt and 100 mA (schematic, `signoff sim`) both versions that were tried lost RUN within the
first microsecond: en_sync_0, BIAS_EN, CMP_EN, DRV_EN and PGOOD fell without a clock edge, and
REQ stayed low while Vout fell to 0.85 V. With Vout starting at 1.2 V the change came at 661.2 ns,
with Vout starting at 1.195 V at 993.2, 1156.1 and 1320.5 ns. Every one of these times lies
within 3.2 ns after a chunk boundary (660, 990, 1155 and 1320 ns, chunks of 165 ns).

## Cause

The same deck run in one piece to 1.45 us kept every state and gave regular pulses of 185 to
195 ns (run t100_plain), while the chunked run had already left that trajectory at the second
period. So `resume` does not continue the trajectory of an uninterrupted run in this circuit,
although it did in a small RC test, and the first steps after it let the kit latches jump
(latch-state-flips.md).

## Fix

`steady` runs in one piece to a fixed end. The measurement, not the deck, decides whether the
last periods are steady, and fails the record if they are not. No converter bench stops and
resumes a transient.
