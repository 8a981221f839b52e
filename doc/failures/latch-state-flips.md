# Converter benches: kit latches change state without a clock

## Symptom

Converter runs lost regulation now and then after several microseconds of normal pulses: the
pulses grew to 1.5 us and more (the charge bound lost), or stopped altogether, or one pulse began
with the low side (pulse_gen-charge-bound-lost.md). Reruns of the same deck outside signoff
followed other trajectories and failed at other times.

## Cause

A rerun of the tt, 10 mA `steady` deck of commit e499441 with the sequencer's nodes saved
(diagnostic runs outside signoff, schematic) shows what starts the failure at 47.216 us: BIAS_EN
falls to 0 V while CMP_EN and DRV_EN stay high. In the same time step the sequencer's state
flip-flops go from RUN (101) to 111, an unused code, and req_sync[0] changes too. The gated clock
stays at 0 V (at most 11 mV after 12 us), RST_N and EN stay at 1.8 V, and AVDD and AVSS stay
within 2 mV: no flip-flop had a clock edge or a reset, so the change has no physical cause. With
BIAS_EN low the bias core switches off, the pulse generator loses its bias, and the rest follows.

The kit flip-flops hold their state in static latches, so this is a simulator effect: ngspice
lands on a solution in which a latch has changed state, in a step in which the power stage
switches (REQ rising, HS starting, LS ending). The same happens in the pulse generator's
cross-coupled gates: at ss_cold and 1 mA (circuits of commit e499441) a pulse started with the
low side, because ARMED was set without HS, and drove the coil to -8.7 mA; the CI run of commit
93afd9a read 10.05 mA there. With gear integration at ss_cold and 1 mA the IDLE/ARMED latch set
in a 20 ns step while REQ was still low (55.826 us), LS ran 20 ns before HS, and the coil reached
-11.45 mA; at 10 mA the coil reached -12.5 mA (not traced). The latch is a pair of NOR gates in hold there
(the zero-cross comparator is off, so ZC and R_ARM are low), so this is the same effect.

Diagnostic runs outside signoff, 50 us at 10 and 50 mA or the whole `steady` record at 1 mA,
counting state changes of the sequencer's flip-flops after the bench clock had stopped:

| run | solver, integration, step ceiling | state changes | CPU |
|---|---|---|---|
| tt 10 mA | KLU, trapezoidal, 20 ns (as in CI) | 4 in one step, BIAS_EN lost at 47.2 us | |
| tt 10 mA, clock pin driven low after the stop | KLU, trapezoidal, 20 ns | 2 (req_sync) | 577 s |
| tt 10 mA | KLU, trapezoidal, 5 ns | 0 | 688 s |
| tt 10 mA | KLU, trapezoidal, 2 ns | 1 (req_sync, in a 1.5 ns step) | 791 s |
| tt 10 mA | KLU, trapezoidal, 20 ns, trtol=3 | 0 | 852 s |
| tt 10 mA | KLU, gear, 20 ns | 2 (req_sync) | 506 s |
| ss_cold 1 mA | KLU, gear, 20 ns | 0, coil to -11.45 mA (LS before HS) | 476 s |
| ss_cold 10 mA | KLU, gear, 20 ns | 0, coil to -12.5 mA | 613 s |
| tt 10 mA | sparse, trapezoidal, 20 ns | 0 | 719 s |
| tt 50 mA | KLU, trapezoidal, 20 ns | BIAS_EN lost | 467 s |
| tt 50 mA | KLU, trapezoidal, 5 ns | 1 (req_sync) | 593 s |
| tt 50 mA | KLU, trapezoidal, 2 ns | 1 (count) | 613 s |
| tt 50 mA | KLU, gear, 20 ns | 0 | 593 s |
| tt 50 mA | sparse, trapezoidal, 20 ns | sequencer left RUN after PGOOD, Vout 0.84 V | 677 s |
| ss_cold 1 mA | sparse, trapezoidal, 20 ns | 1 (req_sync), coil to -9.3 mA | 569 s |
| ss_cold 10 mA | sparse, trapezoidal, 20 ns | 0, coil to -10.5 mA | 668 s |
| ff_hot 50 mA | sparse, trapezoidal, 20 ns | 0 | 590 s |

Neither a smaller step ceiling, gear integration nor the sparse solver stops it, and without
KLU one run's sequencer left RUN by itself. Most of the changes are in req_sync[0], whose D input
follows REQ at every pulse while its clock is gated.

## Status

Open. The benches keep KLU, trapezoidal integration and the 20 ns ceiling, and every row that
such a change can void stays in `signoff/pending` with this note as its reason. Next steps:
hold the synchroniser's D input still while the sequencer is in RUN (nothing in RUN reads REQ,
and the plan wants nothing to toggle while regulating), then count state changes again over
several runs; and trtol=1, which the earlier capture study found exact, in a cheaper bench.
