# Sequencer: CPU of the clocked wake-up

## Symptom

The first sequencer (22 flip-flops, 1,352 transistors) counted a 512-cycle SOFT time-out through
the whole soft ramp, so a `wake` record held about 15 us of clocked converter. In the clean-clone
`.ci/run` of commit f1f7f0c the six wake runs took 54 to 82 minutes at trtol=7, and at the
trtol=3 that keeps every latch in its state they would have taken about 2.5 times as long.

## Cause

Every transistor of the sequencer is evaluated at every time point of every converter run, and
every edge of the bench clock is a breakpoint, after which ngspice restarts with a short step.
At chgtol=1e-16 and trtol=3 an edge costs tens of time points of the whole converter, whether or
not a flip-flop switches.

## Fix

The sequencer was rewritten to 15 flip-flops and 836 transistors (62% of the first netlist, 37
kit cells): the outputs are the state, one 6-bit count runs through every step, and the clock
gate opens only where a flip-flop other than a synchroniser's first stage would change. So no
flip-flop sees an edge while the soft ramp waits for the first trip, while regulating or while
parked. The time-out is gone.

## Runs

One tt `wake` run at 10 mA with the rewritten sequencer at trtol=3, run with `signoff sim` on
the schematic, was repeated with three bench clocks. The CPU is ngspice's analysis time.

| Bench clock | CPU | Sequencer |
|---|---|---|
| pulse source, 0.2 ns edges (kept) | 2,366 s | every step length exact, no change without a clock |
| pulse source, 1 ns edges | 2,312 s | every step length exact, no change without a clock |
| tanh of a sine, about 1 ns edges, no breakpoints | 1,387 s | 30 changes without a clock edge, BIAS_EN to CMP_EN 4 cycles instead of 8 |

The 1 ns edges saved 2%, too little to rerun the other corners for, and the source without
breakpoints let the flip-flops run out of order, so the bench keeps its 0.2 ns pulse source.

A third attempt removed the 10 GHz ring of the AVSS bond wire that followed every clock edge
(converter-simulation-time.md). It halved the cost of a parked, clocked record, but the tt
`wake` run at 10 mA then took 2,678 s, because in a wake record most points lie in the pulses of
the soft ramp and in the flip-flops' own transitions at each edge (about 100 points an edge).

## Status

After these three attempts a `wake` run still needs about 45 minutes of CPU at 10 mA and more at
100 mA, run alone, and more again beside seven other runs. The bench keeps 10 minutes in CI, its
rows stay on the open list, and `make wake-records` runs the six decks to their end and writes
their figures to doc/wake_records.md.
With the gate closed and the clock still running, a microsecond of the wake record still costs
about 100 s, and the same holds in `shutdown` (464 s for a 4 us record at ff_hot, parked from
0.5 us on). The `.ci/run` run-time report gives the cost of every run.
