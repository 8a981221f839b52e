# Converter benches: figures that depend on the integration method

## Symptom

The same preset `steady` decks at tt (schematic, chgtol=1e-16, KLU) gave different converter
figures with trapezoidal and with gear integration:

| Load | Integration | Vout error | Efficiency | Period spread | Ripple |
|---|---|---|---|---|---|
| 10 mA | trapezoidal | 1.42 % | 86.6 % | 12.8 % | 23.0 mVpp |
| 10 mA | gear | 1.46 % | 93.3 % | 107.9 % | 22.8 mVpp |
| 50 mA | trapezoidal | 1.61 % | 87.9 % | 19.6 % | 11.2 mVpp |
| 50 mA | gear | 1.46 % | 93.9 % | 6.0 % | 9.1 mVpp |

The runs were `signoff sim` of the `steady` bench at tt with `--samples 0`, once with each
method, on the circuits of this commit.

## Cause

Not settled. In the trapezoidal records each high-side pulse ends inside a single accepted step
of 9 to 16 ns, in which the trip, the hand-over to the low side and the swing of SW all happen,
and node voltages alternate in sign from one time point to the next after such a step. Gear
integration damps that alternation. Neither method resolves the 1 to 5 ns dead time with a 20 ns
step ceiling, so the switching loss, and with it the efficiency, is not yet a trustworthy figure.
The output voltage agrees within 0.15 % of 1.2 V between the two.

## Status

Open. The benches use gear integration, because with trapezoidal integration a preset `step`
run lost the sequencer's state (latch-state-flips.md). A study of the step ceiling around the
switching edges against the CPU of a run is the next step; until then the efficiency rows are
read as estimates.
