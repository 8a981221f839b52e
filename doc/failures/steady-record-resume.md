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

## Second version

With the sequencer's supply filter in the top cell (sequencer-wake-cpu.md and the wake notes),
`steady` stops again before its fixed end, but only at high-side rises: `stop when` on GP
crossing half the supply, then `resume`, twice a period, and the run ends at the rise after the
one that completes the measured periods. No time-ramp source or time condition is used. Each
rise is read from the two time points around it, as the measurement reads it, and settling is
judged at the measurement's own 2 %.

The trajectory is still not that of a run in one piece: at tt and 100 mA the first resume, at
the first rise (11.4 ns), moved the next time points by 2e-15 s, and the records then drift
apart. Six stopped records kept every sequencer state and armed every low side, with 13 to 53
resumes each (`signoff sim` of the schematic: tt 100 mA; ff_hot 50 mA nominal and samples 1
and 2, from the coil at the load current and, as a trial only, from a coil at rest). The fixed
end stays as the longest record allowed.

