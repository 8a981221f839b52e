# Converter benches: simulation time

## Symptom

The first converter runs took about 50 s of CPU for each simulated microsecond at tt, so a 1 mA
steady run (over 100 us) would have needed more than an hour. Before any switching, the record held
about 2,000 time points per microsecond.

## Causes

- The bond wires (0.5 and 1 nH) rang against the chip's small supply capacitance at every clock
  edge, and the step control followed the ring.
- `.tran 1n` also set a 1 ns maximum step.
- The sequencer's 1,300 kit transistors are evaluated at every point, and its clock ran in every
  state.

## Fixes

- Damped on-chip decoupling at the top level: 100 pF on AVDD and 400 pF on VIN, each in series
  with a metal resistor near the characteristic impedance of its bond loop. This halved the points.
- Benches use `.tran 5n ... 0 20n`.
- The sequencer gates its clock wherever no flip-flop would change.
- `klu` for every simulation, which halves the factor time. Kit latches changing state without
  a clock (latch-state-flips.md) happen with the sparse solver too.

`abstol=1e-9 chgtol=1e-13` cut the points of a clocked idle run by about 2.5 times, but the kit
flip-flops then missed captures, and `bypass=1` made a tt 50 mA record 2.5 times slower. Neither
is used. Every bench now runs at trtol=3 (latch-state-flips.md), and the sequencer was cut to 836
transistors (sequencer-wake-cpu.md); the run-time report of `.ci/run` gives each run's CPU.
