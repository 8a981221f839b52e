# Steady at ss_cold into 10 mA: the whole logic jumps in one time step

## Symptom

In the clean-clone `.ci/run` of commit 02631ec the ss_cold 10 mA `steady` record stopped
switching after six pulses. The pulse that began at 13.029 us had no low side, and from then on
REQ stayed low while Vout fell to 0.79 V at the end of the record (66 us). The measurement
reported "only 6 pulses" and gave no figure, so every row of that run has no value.

## What the step shows

The deck of that run was rerun with signoff's start-up file to 13.7 us, saving every node from
13.3 us. It repeated the fault at the same instant. At 13.513475 us, in one accepted step of
0.83 ns that followed steps of 3.7 ns, the HS latch of pulse_gen went from set to reset and all
13 of the sequencer's flip-flops that were not already in that state changed, while the gated
clock stayed at 0 V and RST_N at 1.62 V. Inside the first flip-flop (x72) every storage node
moved in that one step, and one (a_651_413#) came out at 1.835 V, above AVDD. CMP_EN, DRV_EN and
BIAS_EN then fell, so the converter was parked with EN high.

## Cause

Numerical, the same step hole as the HS latch jump of pulse_gen-hs-latch-flip.md, but here
Newton's iteration in the short step after the long ones landed on a solution in which every
latch had flipped at once. No input of any flip-flop asked for a change, and no physical path
lifts a node above AVDD. The record started from the load current with the settled deck, and
the zero-cross comparator now follows GN; neither was rerun without the other, so which of them
moved the step sequence onto this hole is not known.

## Status

Open. The state-change and pulse rows of the ss_cold 10 mA run have no value and stay on the
open list. A fix must tighten the step control around the threshold inverter's switching (for
example a smaller step ceiling at light load, where the record now takes up to 50 ns), never
loosen it, and must be shown on this deck.
