# Converter benches: time-step tolerance and the period spread

## Symptom

At tt the `steady` runs gave a period spread of 107.9% at 10 mA and 5.95% at 50 mA. Leaving
out the one high-side pulse that a latch flip cut short (latch-state-flips.md, L6), the 10 mA
record still had periods from 2.39 to 2.67 us, about 11% apart, with every pulse ending on its
charge trip.

## Measurement

The `steady` decks that `signoff sim` wrote at tt (schematic, sequencer preset in RUN, clock
held low, `klu chgtol=1e-16 method=gear`, ceiling 20 ns) were rerun outside signoff with one
more option each, one core each, and measured with `benches/measure/converter.tcl steady`:

| Load | Option | Time points | CPU | period_var_pct | fsw_khz | efficiency_pct | HS cut short |
|---|---|---|---|---|---|---|---|
| 10 mA | (bench as it is, trtol=7) | 15,191 | about 6.5 min | 107.9 | 404.6 | 93.32 | 1 |
| 10 mA | trtol=3 | 41,477 | 21.7 min | 10.06 | 376.9 | 93.99 | 0 |
| 10 mA | trtol=1 | 67,720 | 29.3 min | 0.68 | 358.7 | 94.09 | 0 |
| 10 mA | reltol=1e-4 | not counted | 35.2 min | 0.69 | 358.7 | 94.09 | 0 |
| 50 mA | (bench as it is, trtol=7) | 11,882 | about 4 min | 5.95 | 1947.4 | 93.94 | 3 |
| 50 mA | trtol=3 | 43,932 | 23.6 min | 7.58 | 1818.1 | 94.07 | 0 |
| 50 mA | trtol=1 | 69,795 | 32.0 min | 2.04 | 1804.8 | 94.04 | 0 |
| 100 mA | (bench as it is, trtol=7) | not counted | about 7 min | 11.94 | 3683.9 | 92.15 | 1 |
| 100 mA | trtol=1 | not counted | 49.4 min | 1.65 | 3337.2 | 92.45 | 0 |

The CPU times are wall-clock times of runs that shared the machine with up to eight others. The
100 mA decks were written after the soft valley change of L10, which does not act while SOFT is
low but changed the trajectory; the 10 and 50 mA decks before it. At 100 mA and trtol=1 the
high-side pulses still lengthened from 211 to 217 ns over the last 20 periods while Vout settled,
which is most of the 1.65%.

## Cause

The two tighter settings, which act on the truncation check in different ways, agree to four
digits at 10 mA, so trtol=1 is taken as converged. At the benches' trtol=7 the pulse ends early:
at 10 mA each high-side pulse lasted 385 ns and ended at 92.6 mA, against 395.6 ns and 98.9 mA at
trtol=1, so each pulse delivered about 10% less charge and the converter switched 13% faster.
The period-to-period scatter comes from the same error: at 10 mA the output falls by about
10 mV/us between pulses, so a millivolt of error in where the comparator trips moves a period by
about 100 ns. The spread at trtol=7 is therefore mostly numerical, and so is the difference in
switching frequency; Vout, ripple and efficiency moved by less than 0.1%, 2 mV and 0.8 points.
No high-side pulse was cut short by a latch flip in the six runs at trtol=3, trtol=1 and
reltol=1e-4, against five in the three runs at trtol=7. Every flip traced so far was accepted in
a step that followed longer ones (latch-state-flips.md); six clean runs are too few to call the
tighter bound a cure.

The extra points at trtol=1 sit at the power-stage edges: about 580, 1030 and 480 points in the
50 ns after HS rises, after HS falls and after LS falls at 10 mA, against 110 to 280 at trtol=7.

At ff_hot the same comparison was made on the 50 and 100 mA decks (latch-state-flips.md). At
trtol=7 both records lost the sequencer state within 1 us. trtol=3 and reltol=3e-4 kept it and
gave period spreads of 1.61 and 1.59 % at 50 mA and 2.23 and 2.25 % at 100 mA, at 1860 and
3263 kHz, in 1450 to 1740 s of CPU each. The same records with the soft valley tap before L10
kept their state at trtol=7 in 550 to 650 s. So at ff_hot trtol=3 is enough for the 10 % bound,
while at tt 10 mA it gave 10.06 %. trtol=5 did not keep the state at ff_hot.

## Status

Open. trtol=1 for every `steady` run would multiply the CPU of the steady benches by 4.5 to 8,
which the CI time cannot carry (the sign-off runs 39 steady records), so the benches keep
trtol=7 and periodic_switching stays in `signoff/pending` with these figures. The switching
frequency and pulse charge in the datasheet carry the same error.
