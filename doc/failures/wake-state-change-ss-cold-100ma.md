# Wake-up at ss_cold into 100 mA: two flip-flops change without a clock

## Symptom

In the ss_cold 100 mA run of `make wake-records` (schematic, commit 3b4c4e9, run to its end
in 6,460 s of CPU) the state nodes of two count flip-flops (x73 and x77 of the synthesised
netlist) crossed half of AVDD at 15.054 us with no gated clock edge within 3 ns. The first REQ
fall reached the synchroniser's second stage 72 ns later, at 15.126 us. SOFT then fell 30
cycles after the first trip instead of 2, and PGOOD rose 92 cycles after it instead of 64. The
other five wake runs kept every state.

## Cause

Not known yet. The window around 15.05 us has not been rerun with every node saved, so whether
a gated edge or runt reached the flip-flops, or a kit latch jumped inside one time step as in
doc/failures/pulse_gen-hs-latch-flip.md, has not been read.

## Status

Open. The run counts as one that did not keep its state, so its other figures are not used, and
wake_state_changes, wake_trip_soft_cycles and wake_trip_pgood_cycles stay on the open list. The
sequencer's rails have since been filtered (note "Steady records: the sequencer jumps in one time
step"), which removed such changes from 72 light-load steady runs; the wake records have not been
rerun with the filter.
