# Sequencer: CPU of the clocked wake-up

## Symptom

A `wake` record runs the 16 MHz clock from EN rising until at least 16 cycles after PGOOD, about
23 us at 10 mA. With `chgtol=1e-16` a clocked microsecond of the whole converter is estimated at
about 120 s of one core (design review, L3), so such a record needs about 46 minutes against 20
minutes a run.

## Measurement

The synthesised sequencer (22 sky130_fd_sc_hd__dfrtp_1 behind one dlclkp_4, 128 kit cells) was
simulated alone as kit transistors from its synthesis netlist (schematic, no layout), in
diagnostic decks outside signoff. Each deck used the model lines that `signoff sim` writes for its
corner, `.option chgtol=1e-16 klu`, one thread and `.tran 5n 11u 0 20n`. The clock came through
100 ohm from reset, EN (at 0.1 us) and RST_N through 1 kohm, and REQ through 1 kohm, high until 6
us, so the sequencer counted in BIAS and then waited in RAMP. CPU seconds and time points were
read with `rusage` at stops at 0.5, 2, 3 and 6 us (BIAS from 0.5 to 2 us, RAMP from 3 to 6 us).
Every flip-flop output was sampled 50 ns after each clock edge and compared with an Icarus run of
the RTL on the same inputs.

Three versions were run:

- (a) the present RTL with the bench's 0.2 ns clock edges;
- (b) the present RTL with 1 ns edges;
- (c) a variant in which the four synchroniser flip-flops and the three low count bits, as a
  prescaler, see every edge of the gated clock, and the state, the outputs and the seven high
  count bits sit behind a second clock gate, fed by the first, that passes an edge only in a
  cycle where one of them changes (once every 8 cycles while a step counts). Its outputs matched
  the present RTL in every cycle of a random Icarus run (198,385 cycles, every state visited), and
  it passed the step test as RTL and as a gate netlist. It has 148 cells.

| Run | Corner | Edges | BIAS, s/us | BIAS, points/us | RAMP, s/us | RAMP, points/us | 0 to 11 us | Count against the RTL |
|---|---|---|---|---|---|---|---|---|
| (a) | tt | 0.2 ns | 41.4 | 2,261 | 50.4 | 2,241 | 502 s, 24,203 points | exact |
| (a) | ss_cold | 0.2 ns | 40.0 | 2,364 | 45.0 | 2,279 | 437 s, 24,853 points | exact |
| (a) | ff_hot | 0.2 ns | 37.2 | 2,047 | 34.9 | 1,967 | 392 s, 21,422 points | exact |
| (b) | tt | 1 ns | 43.1 | 1,787 | 44.9 | 1,755 | 490 s, 19,779 points | 2 counts lost at 5.75 us |
| (b) | ss_cold | 1 ns | 46.3 | 2,179 | 51.6 | 2,189 | 547 s, 23,559 points | exact |
| (b) | ff_hot | 1 ns | 37.0 | 1,620 | 33.0 | 1,593 | 387 s, 17,605 points | 1 count lost at 2.125 us |
| (c) | tt | 0.2 ns | 44.9 | 2,394 | 53.3 | 2,329 | 614 s, 25,572 points | exact |

The machine was shared while these ran, so CPU per time point varied from 18 to 26 ms. The point
counts are repeatable for a given deck.

A fourth deck held the sequencer in RUN by its preset (build/synth/sequencer_run.ic) with the
clock running at tt and 0.2 ns edges, so the clock gate stayed closed: 13.5 s and 864 points a
microsecond, and every flip-flop kept its state for 2.5 us.

## Cause

The time points follow the clock edges, not the number of flip-flops that switch. In one RAMP
cycle of run (a) at tt, 59 of the 110 saved points lie in the first nanosecond after the rising
edge and 38 around the falling edge, at which no flip-flop captures. The clock input alone costs
864 points a microsecond. Variant (c), which moves 15 of the 22 flip-flops onto a clock that ticks
once in 8 cycles, therefore took 4 to 6% more points and 6 to 9% more CPU a microsecond, since the
gated clock still switches at every edge and the netlist is larger.

1 ns edges take 21% fewer points but about 25% more Newton iterations a point, so the CPU a
microsecond changed by -11 to +4%, and the flip-flops miscounted at tt and ff_hot. Reruns of those
decks with the flip-flops' internal nodes saved show the same failure in both: in the first step
of a clock edge (168 to 169 ps, after a step of 11.8 to 11.9 ns), the slave latch of one count
flip-flop (count_1 at tt, count_0 at ff_hot) went from 1 to 0 while that flip-flop's internal
clock was still low and the gated clock at 0 V. The counter then took the next value from the
wrong count. No physical path does that, so it is the latch-flip effect of latch-state-flips.md,
now seen in the sequencer alone. A rerun of the tt deck without the stops took another trajectory
and counted that edge correctly.

## Choice

The variant (c) does not halve the CPU, so the RTL stays as it is and the bench clock keeps its
0.2 ns edges, which counted exactly at tt, ss_cold and ff_hot with `chgtol=1e-16`. The step test
(tests/rtl/sequencer_tb.sv) now checks every step length of the sequencer table exactly, in 16 MHz
cycles, on the RTL and on the gate netlist.

## Status

Open. The sequencer alone costs 33 to 53 s a clocked microsecond, set by the edges of its gated
clock rather than by its counting logic. Even with that share at zero, the rest of the converter
at the estimated 120 s a microsecond would need 70 to 85 s, or 27 to 33 minutes for a 23 us `wake`
record at 10 mA, so the record stays over the 20 minutes of a run.
## Smooth clock edges (tried, reverted)

Diagnostic decks outside signoff, made from the `wake` deck at tt and 10 mA with the header that
`signoff sim` writes, ran 0 to 0.5 us (EN at 0.1 us, the sequencer counting in BIAS, no
switching) and counted accepted time points:

| Variant | Points | Newton iterations |
|---|---|---|
| bench as landed (pulse source, 0.2 ns edges) | 3,016 | 13,633 |
| clock held low | 234 | 987 |
| bond-wire inductors replaced by 1 uohm | 1,406 | 6,980 |
| sequencer supplied through 10 ohm with 50 pF across it | 3,003 | 13,723 |
| clock from a tanh of a cosine, 1 ns edges | 1,620 | 9,342 |
| the same, 0.4 ns edges | 1,641 | 9,079 |

Nearly all of the clocked points fall within 1 ns of a clock edge (139 a rising edge and 110 a
falling edge in the first 0.5 us). A supply filter at the sequencer did not change them; the
bond-wire inductors double them; the breakpoints of the pulse source's four corners a cycle cost
the other half, since the smooth source, whatever its edge rate, took 46% fewer points.

The smooth 1 ns clock was then run through a whole `wake` record at tt and 10 mA (`signoff sim`,
26 minutes of one core). The sequencer's flip-flops changed state between clock edges, with the
gated clock at 0 V, from the third cycle after EN on (a count bit at 264.95 ns, another at
322.40 ns), SOFT rose before CMP_EN, and the record held fewer than three pulses. With the pulse
source the same netlist counted every step of that record exactly. The changes were read in the
record's saved flip-flop nodes and were not traced with every node saved. One difference between
the sources is that a breakpoint makes ngspice restart at first order with a short step at every
edge, while without breakpoints a step that meets an edge can follow steps of up to the 20 ns
ceiling; whether that is why the latches flipped is not shown. The bench clock therefore stays a
pulse source with 0.2 ns edges, now in `benches/clock.spice` for the three clocked decks.

## Wake runs in the CI

In the clean-clone `.ci/run` of commit f1f7f0c (soft valley of design review L10, clock cut
0.3 us after PGOOD, 90 minutes allowed) the six `wake` runs took 54 to 82 minutes each while
eight runs shared the machine, and the whole `.ci/run` 112 minutes, past what CI can carry. The
committed bench allows 40 minutes again, so every wake run stops at its time-out and the wake
rows stay open with the figures of that run. Cutting the clocked time of a wake record (about
15 us at 10 mA) or the cost of a clocked microsecond is still to do.
