# Converter benches: time-step tolerance and the period spread

## Symptom

At the trtol=3 that every bench now runs (latch-state-flips.md), the tt `steady` records with
the rewritten sequencer (schematic, `signoff sim`) still miss periodic_switching:

| Load | CPU | period_var_pct | What the record shows |
|---|---|---|---|
| 10 mA | 864 s | 18.8 | high-side pulses of either 375 to 380 ns (94 to 95 mA) or 396 ns (99 mA) up to 37 us, periods of 2.29 or 2.75 us after them; from 40 us every pulse 379 to 381 ns and every period 2.55 us within 0.6% |
| 100 mA | 813 s | 25.9 | one pulse for each request; regular 186 to 188 ns pulses up to 5.3 us, then pulses of 191 to 216 ns alternating with periods of 0.24 to 0.30 us |

## Cause

Not settled yet. At 10 mA the bimodal pulse length points to the pulse charge integration: the
same deck at trtol=1 in an earlier run gave every pulse within 1%, and the last 26 us of this
record are as regular. At 100 mA the alternation after 5.3 us looks like a period-two mode of
the loop in CCM, not a numerical effect, and has not been traced. Both records kept every
sequencer state and armed every low side.

## Status

Open. periodic_switching stays in `signoff/pending` with the figures of the sign-off run. The
period spread at trtol=1 costs 4.5 to 8 times the CPU of trtol=7, which the CI time cannot carry,
so the benches keep trtol=3.
