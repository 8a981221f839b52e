# hyst_cmp: too slow and too hungry on its real load and bias

## Symptom

With REQ loaded by the gates it drives in the chip (pulse_gen's nor3 and and3, the sequencer's nand2), 30 fF of wire, and the bias taken from the bias cell's IB_CMP instead of a 560 kohm resistor, the comparator missed two rows (bench `hyst_cmp`, schematic, `signoff sim signoff/ourpulsebuck.toml hyst_cmp --corner X`):

| Corner | Delay, worse edge | Current |
|---|---|---|
| tt | 8.41 ns (REQ falling) | 47.8 uA |
| ss_cold | 10.24 ns (REQ falling) | 36.5 uA |
| ff_hot | 4.06 ns | 69.2 uA |

The delay is now taken in a second run of the deck with a 0.1 ns step ceiling. The long run's 1 ns steps had given exactly 8.0 and 6.5 ns at tt, which is the step grid and not the circuit.

## Cause

Before each delay step MID sits 20 mV away from REF. With the cross-coupled loads 5% weaker than the diodes, the first stage had a gain of several tens, so A and B stood about 0.45 V apart and took most of the delay to come back (about 8 ns at ss_cold for B). The bias cell's output spreads by a factor of about 1.9 from ss_cold to ff_hot, and the tail of 18 units followed it to 69 uA.

## Fix

| Device | Before | After | Reason |
|---|---|---|---|
| M5, M6 | W 1.9 L 1 | W 1.6 L 1 | lower first-stage gain, so A and B swing little and recover fast |
| MT | 18 units | 15 units | 56 uA at ff_hot |
| M7, M10 | W 1 L 1 | W 0.5 L 0.5 | less capacitance on C and OUT1 |
| M8, M9 | W 1 L 0.5 | W 0.5 L 0.25 | less capacitance on C, the slow node of the REQ rising edge |
| MH1 | L 8 | L 10 | hysteresis back near 2 mV with the smaller tail |

Weakening M5 and M6 alone to W 1.6 gave 5.6 and 6.9 ns at ss_cold, but with 18 units the current stayed near 69 uA at ff_hot. With 14 units the REQ rising edge took 8.3 ns at ss_cold until the second stage was made smaller. These trials ran on a copy of the ss_cold and ff_hot decks that keeps only the delay run.

Final figures, each from `signoff sim signoff/ourpulsebuck.toml hyst_cmp --corner X` on the schematic:

| Corner | Delay fall / rise | Hysteresis | Offset | Current |
|---|---|---|---|---|
| tt | 4.49 / 4.40 ns | 1.75 mV | -0.66 mV | 38.9 uA |
| ss_cold | 5.54 / 6.90 ns | 1.71 mV | -1.22 mV | 29.2 uA |
| ff_hot | 3.81 / 2.86 ns | 2.21 mV | 0.30 mV | 56.1 uA |

The offset at ss_cold grew from -0.39 mV to -1.22 mV with the lower first-stage gain. No mismatch samples were run.
