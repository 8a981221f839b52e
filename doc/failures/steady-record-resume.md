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

`steady` then ran in one piece to a fixed end, and the measurement, not the deck, decided
whether the last periods were steady, failing the record if they were not. The measurement
still decides; the second version below only ends the record earlier.

## Second and third versions

With the sequencer's supply filter in the top cell, `steady` was tried twice more with stops
before its fixed end, to save CPU (ci-run-time.md): the run paused twice a period and ended at
the pulse after the one that completes the measured periods, each rise read as the measurement
reads it. No time condition or time-ramp source was used.

- Pauses at the high-side edges (`stop when` on GP crossing half the supply). The trajectory
  left that of a run in one piece at the first resume (tt, 100 mA: the time points after it
  moved by 2e-15 s, and the records then drifted apart). Six records at tt 100 mA and ff_hot
  50 mA kept every state, but in the clean-clone `.ci/run` of commit 5071e04, stopped after 20
  minutes, the tt 1 mA samples 1 and 3 showed one and two high-side pulses with no low side:
  in sample 1 the HS latch fell 1.5 ns after the resume at the third rise and set again 0.4 ns
  later.
- Pauses at moments when no latch switches (a 40 ns lagged copy of C_T crossing 15 % of the
  supply, inside the high-side pulse and early in the low-side pulse). In the tt 1 mA nominal
  record (`signoff sim`, schematic) six sequencer flip-flops changed at the first pulse, 10 to
  11 us in, and the converter parked; sample 2 ended with two pulses.

In both, ngspice printed "Too many iterations without convergence" at the first pause instead
of "pause requested". So a pause and resume can disturb this circuit wherever they fall, and
`steady` runs in one piece to its fixed end.
