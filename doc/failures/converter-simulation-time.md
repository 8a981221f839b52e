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

## Ground bond wire ring

The damped decoupling holds the loop between AVDD and AVSS, but AVSS itself still hung on its
1 nH bond wire with only a few femtofarads to ground, because every NMOS body of the control
blocks sits on AVSS and only the power NMOS on PGND. Each clock or switch edge rang it at about
10 GHz with a few mV, and the step control followed the ring for about 0.3 ns, so an edge cost
the whole converter 150 to 270 time points. In a parked record of 0.5 us with the clock running
(tt, schematic, deck of the `wake` run with EN held low) the ring took 4,448 points and 72 s of
CPU. The bench now joins AVSS and PGND through 5 ohm, which stands for the p-substrate under the
macro that every NMOS body shares, and gives AVDD and VIN the capacitance of their ESD clamps
(2 pF through 20 ohm). The same record then took 2,200 points and 30 s. A clamp without the
substrate path gained nothing (4,578 points).

The gain does not carry over to the switching records. The tt `wake` run at 10 mA took 2,678 s
against 2,366 s before, with more pulses in the soft ramp, and the tt `steady` run at 10 mA
951 s (`signoff sim` of commit d5e9efd, run alone). The same `steady` record no longer shows the
alternating 375 and 396 ns pulses: all 24 pulses lie within 398.8 to 402.2 ns and the period
spread over the last 20 periods is 0.71%. The board is the only change between the two records,
so the ring is the likely cause of that spread, which was not traced further.
