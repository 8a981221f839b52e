# Steady records: the sequencer jumps in one time step

## Symptom

In the clean-clone `.ci/run` of commit 02631ec four `steady` records lost the sequencer state
with the clock held low: ss_cold at 1 and 10 mA, ff_hot 50 mA and the ff_hot 1 mA mismatch
sample 3. At ss_cold 10 mA the pulse that began at 13.029 us had no low side, REQ then stayed low
and Vout fell to 0.79 V by the end of the record. The ff_hot 50 mA record was reported as too
short to settle, because the measurement stopped at the period check before it counted the
changes. It now counts them first (a record that lost its state prints `state_changes`).

## What the step shows

The ss_cold 10 mA deck was rerun with signoff's start-up file, saving every node from 13.3 us.
It repeated the fault at the same instant. Through the high-side pulse the steps were 2.3 to
3.7 ns while the timing capacitor charged and the threshold inverter's output (TB) fell from
1.17 to 0.91 V. At 13.513475 us one accepted step of 0.83 ns, after 3.71 and 3.67 ns, carried the
whole charge trip: TRIP, the HS latch, the driver's chain and SW from 1.56 to 0.20 V. In the
same step 13 of the 15 sequencer flip-flops changed, each to its other state, with the gated
clock at 0 V and RST_N at 1.62 V. One storage node of the first flip-flop came out at 1.835 V,
above AVDD. BIAS_EN, CMP_EN and DRV_EN fell, so the converter parked with EN high.

With h0 = 0.83 ns after 3.71 and 3.67 ns, (h0 + h1)(h0 + h1 + h2) is 37 ns squared against
46 h0 squared = 32 ns squared, so the jump passes gear's truncation check at trtol=3 (see
latch-state-flips.md). It is numerical: no input of any flip-flop asked for a change. Newton's
iteration in that step took the sequencer's latches with it, although the sequencer shares only
its rails with the blocks that switched.

## Attempts

| Attempt | Runs | Sequencer state lost |
|---|---|---|
| none (commit 145dc32) | ss_cold and ff_hot, 1 and 10 mA, nominal and 8 samples, seed 2 | 4 of 36 |
| none (commit 145dc32) | the same, seed 3 | 3 of 36 |
| trtol=1 | ss_cold and ff_hot steady set, stopped after 7 runs | 1 of 7 |
| sequencer rails through 500 ohm each, 10 pF across (ideal parts) | as above, seed 2 | 0 of 36 |
| the same with kit parts (res_high_po W 1.41 L 1, 70 x 70 um of MIM) | as above, seed 3 | 0 of 36 |

`signoff sim signoff/ourpulsebuck.toml steady --corner ss_cold,ff_hot --at iload=1m,10m
--samples 8 --seed N`, schematic. A new device shifts the mismatch draws, so the samples of
two variants are different draws of the same distribution.

At trtol=1 the ff_hot 10 mA record lost DRV_EN at 2.3845 us in a step of 0.18 ns after 1.77 ns,
while REQ was starting to rise. A smaller trtol only raises the step ratio that the hole needs
(about 4 at trtol=3 and 7.6 at trtol=1). It cost up to three times the CPU on the nominal
records and was not kept.

## Fix

The sequencer's rails now reach AVDD and AVSS through about 500 ohm each, with 10 pF of MIM
across them. The clock load takes about 0.3 pC an edge, some 30 mV of droop that recovers in
10 ns. In Newton's iteration the capacitor holds the sequencer's rails while the rest of the
circuit moves, and none of the 72 filtered runs lost the sequencer state.

## Still open

The filter keeps the sequencer where the disturbance reaches it through its rails, not where it
arrives on an input. In the clean-clone `.ci/run` of commit 7c34d3d the ff_hot 50 mA mismatch
sample 3 lost five flip-flops at 1.5068 us in a step of 0.26 ns after 1.35 ns, while REQ was
rising slowly from the comparator (0.10 of AVDD) and the gated clock came up to 0.05 of AVDD. The
trtol=1 case above has the same signature, so the next step is a REQ edge into the sequencer
that is fast and clean (a regenerative output stage or a hysteretic buffer), with the same
population runs.

The HS latch of pulse_gen still resets inside one step at the charge trip without setting
ARMED, so a high-side pulse ends with no low side (`hs_ends_unarmed`). At ss_cold it repeats at
every pulse of some mismatch samples (all of the 1 mA sample 30003, seed 3). It ended pulses in
4 and 11 of the 36 runs of the two unfiltered sets and in 3 of each filtered set.
