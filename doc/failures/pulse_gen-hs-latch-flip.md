# pulse_gen: the HS latch changes state inside one time step

## Symptom

The ss_cold 10 mA `steady` record of the previous deck (schematic, `signoff sim`, run
base_ss_cold_10m) gave a period spread of 9.75%. Its pulses were 495.6 to 496.1 ns with periods of
2.69 to 2.71 us, except one. The pulse at 31.807 us lasted 488.2 ns, no low side followed it, and
the period after it was 2.443 us. The sequencer kept its state and every low side was armed, so
neither count saw it. The record took 902 s of CPU.

## Cause

A window rerun from 31.3 to 34.6 us with every node saved repeated the pulse exactly. At
32294.417 ns the HS latch (HS_I and HS_QB) went from set to reset in one accepted step of 0.84 ns
that followed steps of 4.24 and 3.15 ns. R_HS, S_HS, ARMED, TRIP, DRV_B and SOFT_END were all low
in that step, so no input of the latch asked for the change. The threshold inverter had just begun
to move (TB 0.85 V, C_T 0.68 V), which is why the step was cut short. With h0 = 0.84 ns,
(h0 + h1)(h0 + h1 + h2) is 41.8 ns squared against 46 h0 squared = 32.5 ns squared, so the jump
passes the truncation check of gear at trtol=3 (latch-state-flips.md). HS_B then reset C_T, ARMED
was never set, and the coil current decayed through the body diode.

It is numerical. No physical path resets the latch with every reset input low.

The settled deck shows the same jump at ss_cold twice in each of two records, every time about
8 ns before the charge trip would have ended the pulse: at 28.593 and 58.030 us at 10 mA (run
p_ss_cold_10m) and at 9.537 and 12.178 us at 50 mA (run p_ss_cold_50m). The tt and ff_hot records
read so far show none.

## Fix

The measurement counts high-side pulses after which no low side starts before the next one
(`hs_ends_unarmed`). In RUN every charge trip arms the low side, so the count must be 0, and a row
of the project's own holds it there at every load, with and without mismatch. A record that shows
the jump is then reported as such rather than as a period spread.

Reruns of the same deck that were stopped at 31.5 us and resumed, with trtol=1 or with no
change, both gave a normal pulse there (converter-time-step-accuracy.md), so the jump hangs on
the exact step sequence. No option that prevents it at an affordable cost has been shown, and
periodic_switching and `hs_ends_unarmed` stay open at ss_cold.

The same filter that keeps the sequencer (about 500 ohm in each rail of pulse_gen's kit gates,
10 pF across them) was tried on pulse_gen's logic. In the first 12 runs of the light-load set of
the note "Steady records: the sequencer jumps in one time step" (ss_cold and ff_hot, 1 and
10 mA, seed 3) two 1 mA samples still ended a pulse unarmed, against 3 of 36 runs without it, so
it was not kept. In one of them the pulse at 104.69 us ended in a step of 4.2 ns after steps of
20.5 and 18.5 ns: at 1 mA the step ceiling of 50 ns lets a late high-side pulse run on coarse
steps, and the charge trip then falls inside one of them.

