# Converter benches: kit latches change state without a clock

## Symptom

Converter runs lost regulation now and then after several microseconds of normal pulses. The
pulses grew to 1.5 us and more (the charge bound lost), or stopped altogether, or one pulse began
with the low side. A rerun of the tt, 10 mA `steady` deck with the sequencer's nodes saved showed
what starts it: in one accepted time step of several nanoseconds, taken while the power stage
switched, sequencer flip-flops changed state with the gated clock at 0 V and RST_N at 1.8 V. The
state register left RUN for an unused code and BIAS_EN fell, so the bias core switched off and
the pulse generator lost its bias. The pulse generator's cross-coupled gates did the same, and a
pulse began with the low side while REQ was still low, which drove the coil to -10.05 mA at
ss_cold and 1 mA. No physical path does either.

## Cause

ngspice accepts a time step when the truncation error of every capacitor charge is small against
`reltol` times the larger of the charge and `chgtol`. At the default chgtol of 1e-14 C the bound
for a node inside a kit standard cell, which carries about 1e-15 C, is ten times looser than its
own charge allows, so a step in which a latch crosses over passes the check. The step size is
then set by the slow analog nodes, and a latch whose inputs moved a little during a long step can
land on the other side. With `chgtol=1e-16` the bound follows each node's own charge.

## Fix

Every bench runs with `.option chgtol=1e-16 method=gear` (with KLU), set once in the [spice]
options of `signoff/ourpulsebuck.toml`. Reruns of the landed tt 10 mA (69.5 us), tt 50 mA
(19.1 us) and ss_cold 1 mA (96.5 us) `steady` decks with chgtol=1e-16 kept the sequencer state
that was saved (the three state bits, BIAS_EN, PGOOD and the first REQ synchroniser); with
chgtol=1e-15 the ss_cold 1 mA deck did not. Smaller trtol, gear integration, the sparse solver
instead of KLU and a 2 ns step ceiling did not remove the changes at the default chgtol, and
looser abstol or chgtol made them worse.

chgtol=1e-16 with trapezoidal integration was not enough in the preset benches. In the `step`
run at tt, a low-side pulse ended after 12.7 ns with 116 mA in the coil, and in the next accepted
step (2.85 ns, ending at 15.8597 us) BIAS_EN fell to 16 mV, SOFT rose and seven count and
synchroniser flip-flops changed state, with CLK and the gated clock at 0 V, AVDD at 1.799 V and
AVSS at 0.000 V. A window rerun with every node saved showed it; the sequencer then lost its bias
and Vout fell to 1.174 V. Trapezoidal integration also left node voltages alternating in sign from
one time point to the next (0.1 mV on the gated clock). With gear integration the same deck kept
its state and recovered from the load step in 1.82 us, and the tt 10 and 50 mA `steady` decks kept
theirs. The first REQ synchroniser, whose D input followed every pulse while its clock was gated,
is now masked while PGOOD is high, so no flip-flop input moves in RUN.

The tighter bound costs time points at every clock edge (about 250 accepted points a 16 MHz cycle
while the sequencer counts, 143 s of one core a microsecond of the whole converter at tt in a
3 us window of the `wake` deck). So `steady` and `step` start with the sequencer preset in RUN,
the pulse generator and driver at rest and CLK held low (`benches/preset_run.spice`, with the
flip-flop values written by the synthesis step from the RTL), and only `wake`, `noload` and
`shutdown` run the clock.

The pulse generator's low side could also be armed by a partial HS set; that is a fault of the
cycle logic, not of the simulator, and has its own note (pulse_gen-armed-without-trip.md).

## Check

Every converter bench saves every flip-flop's Q, the gated clock and RST_N, and the measurement
counts the Q crossings with no gated clock edge in the 3 ns before them (`state_changes`), and the
low-side pulses that no charge trip armed (`ls_unarmed`). Both are rows of the project's own
configuration with limit 0 at every corner where the bench runs.

## Status

Not closed. In `.ci/run` of commit c356263 (gear, chgtol=1e-16) two `steady` runs at tt and
100 mA still changed sequencer latches without a clock: in the nominal run req_sync_0 set at
4.254 us in a 0.98 ns step, although its D input is held low in RUN, and in mismatch sample 1 six
flip-flops and CMP_EN changed at 3.644 us in a 0.64 ns step, which disabled the comparator. These
steps are short, so a step ceiling alone will not cure it.

A window rerun of the nominal deck (4.240 to 4.262 us, every node saved) followed the same
trajectory. In the accepted 0.98 ns step ending at 4.2538 us, the slave latch of req_sync_0
(node a_1108_47#) went from 0.000 to 1.775 V and its complement from 1.799 V to 2 mV. Nothing
around it moved in that step or the two before it: AVDD 1.799 V, AVSS 0.000 V, the gated clock
0.000 V, the flip-flop's internal clock nodes at their rails, its master latch and D input
steady (D is held low in RUN), REQ and CMP_EN high, and SW at 1.74 V in the middle of a
high-side pulse. A held latch has no physical path to change state there, so the solver accepted
a point on the latch's other stable solution. The sample-1 window has not been rerun yet. The
rows stay open in `signoff/pending`.

## The pulse generator's HS latch (design review L6)

The short high-side pulses of L6 were read the same way. `signoff sim` of `steady` at tt (clock
held low, sequencer preset in RUN, every bench option as above) gave at 10 mA one HS of 1.8 ns at
61.846 us followed 1.7 ns later by a full pulse (period_var_pct 107.9), and at 50 mA three HS that
ended after 79 to 84 ns, each followed within 0.8 ns by the rest of the pulse (5.99, 7.51 and
10.07 us; period_var_pct 5.95). Window reruns of both decks with every node saved
(61.80 to 61.90 us and 7.58 to 7.61 us) followed the same trajectories:

| Run | Step | In the step |
|---|---|---|
| 10 mA | 61.8404 to 61.8464 us (5.75 ns) | REQ rose and HS set; S_HS back at 0 V at the end of the step |
| 10 mA | 61.8464 to 61.8482 us (1.77 ns) | HS_I fell from 1.76 to 0.02 V and ARMED rose to 0.82 V, LS_I to 0.76 V, with R_HS, S_HS, the charge trip and S_ARM at 0 V at both ends |
| 50 mA | 7.59412 to 7.59487 us (0.76 ns) | HS_I fell from 1.80 to 0.72 V and HS_QB rose from 0 to 0.93 V with R_HS and S_HS at 0 V at both ends, REQ and AVDD steady |

In each case the latch's set and reset inputs stayed at 0 V through the step, so no physical path
reset HS: the accepted point lies on the latch's other solution, as for the sequencer's
req_sync_0 above. The latch then regenerated, HS_I and the IDLE gate let S_HS set HS again, and
the coil saw one pulse with a 1 to 2 ns gap. The cycle logic is not changed for this; the
period spread at 10 mA is an artefact of the solver until the latch flips are removed.

Both traced flips were accepted in a step shorter than the steps before it: 1.77 ns after
5.75 ns (10 mA), 0.76 ns after 1.57 and 2.48 ns (50 mA). In ngspice's truncation check
(CKTterr) the bound of each charge grows with that charge's own current, which might let a state
that jumps pass; worked through by hand for the 50 mA step, that formula predicts a rejection,
so the mechanism is not confirmed. With a clock source that had no breakpoints the sequencer's
flip-flops changed state between clock edges (read in the record's saved flip-flop nodes, not
traced with every node saved; sequencer-wake-cpu.md). With the pulse source, which puts a
breakpoint at each edge, the sequencer counted every step exactly in the `noload` and `shutdown`
records and in three of the four `wake` records that ended in the clean-clone `.ci/run` of commit
f1f7f0c, but flip-flops still changed state between edges in other records of that run. In
reruns of the tt `steady` decks at trtol=1 or reltol=1e-4 no latch flipped
(converter-time-step-accuracy.md), at four to eight times the CPU.

## Flips at ff_hot after the soft valley change

In the clean-clone `.ci/run` of commit f1f7f0c the ff_hot 50 and 100 mA `steady` records stopped
switching after three and two pulses. Before the soft valley tap of the zero-cross comparator
moved (design review L10), the same records kept their state. The ff_hot `steady` deck that
`signoff sim` wrote, set to 50 mA, was rerun outside signoff on one core, with `save all` from 0.90 to
0.95 us (33 s of CPU). It followed the CI record. The failing step reads as follows.

| Node | 0.926386 us | 0.927363 us (one accepted step of 0.98 ns) |
|---|---|---|
| SW | -0.490 V | 1.901 V |
| coil current | 12 mA | 13 mA |
| REQ | 0.000 V | 0.002 V |
| HS_I (pulse generator) | 0.000 V | 1.747 V |
| ZC | 0.000 V | 1.739 V |
| CMP_EN, BIAS_EN | 1.980 V | 0.042, 0.034 V |
| gated clock, CLK | 0.000 V | 0.002, 0.000 V |
| AVDD, AVSS | 1.980, 0.000 V | 1.979, 0.002 V |

The step began in a quiet state. The low side was off with 12 mA still in the coil, SW sat at
-0.49 V on the low-side body diode, and the zero-cross replica chains sat 0.43 to 0.49 V
below AVSS. Within the one step the HS latch set with REQ low, ZC rose, and eight sequencer
flip-flops changed in both directions: two count bits, two state bits, the first EN and REQ
synchronisers, CMP_EN and BIAS_EN. So this was not a reset, a clock or a supply event. The
solver accepted a point on another solution of the whole circuit. The high-side turn-on that
followed came from the flipped HS latch.

Full records of the same deck with one change each gave the following results. The options are
those of every bench (`klu chgtol=1e-16 method=gear`) unless the row says otherwise.

| Change | 50 mA | 100 mA |
|---|---|---|
| none | stopped after 3 pulses (54 s) | stopped after 2 pulses |
| `itl4=5` or `itl4=3` | stopped after 3 pulses | stopped after 2 pulses |
| 2 fF on the four latch nodes of every flip-flop | 63 state changes, ran to the end (670 s) | stopped after 10 pulses |
| sequencer on an ideal 1.98 V supply and ground | stopped before the end | 7 state changes (557 s) |
| sequencer ground ideal, supply on AVDD | stopped after 2 pulses | stopped before the end |
| soft valley tap back at VT (the netlist before L10) | 0 changes, spread 11.2 %, 2094 kHz (644 s) | 0 changes, spread 25.1 %, 3863 kHz (547 s) |
| `trtol=5` | 31 state changes, spread 9.74 %, 2043 kHz (617 s) | 46 state changes, pulses at 15.7 MHz (2101 s) |
| `trtol=3` | 0 changes, spread 1.61 %, 1860 kHz (1550 s) | 0 changes, spread 2.23 %, 3263 kHz (1451 s) |
| `reltol=3e-4` | 0 changes, spread 1.59 %, 1860 kHz (1737 s) | 0 changes, spread 2.25 %, 3263 kHz (1637 s) |

The times are CPU seconds of runs that shared the machine with up to nine others. Runs marked
"stopped before the end" were ended early to free cores. Of the 1 and 10 mA records only the
2 fF case was rerun, at 10 mA, and it stopped after 7 pulses.

More capacitance on the flip-flops, a quiet supply for the sequencer, fewer Newton iterations a
step and trtol=5 did not remove the flips. The netlist before L10 kept its state in both
records, but nothing in the tap explains that, so it is taken as a different trajectory and not as a cause.
Both tighter truncation settings kept the state and agree with each other to three digits, at
about 2.5 times the CPU of the same records with the tap before L10. The benches keep trtol=7
because 2.5 times the converter CPU does not fit the CI time (see converter-time-step-accuracy.md).

Why the step passed the truncation check follows from ngspice's estimate (CKTterr). For second
order gear it divides the third divided difference of each charge into a tolerance of reltol
times that charge's own current. For a charge that jumps by dq within the last step h0, after
steps h1 and h2, the current is about 1.3 dq/h0 and the divided difference is
dq/(h0 (h0 + h1) (h0 + h1 + h2)), so dq cancels and the step is kept when
(h0 + h1)(h0 + h1 + h2) exceeds about 20 h0 squared at trtol=7, or about 46 h0 squared at
trtol=3. The ff_hot 50 mA step above (0.98 ns after 2.36 and 4.10 ns) gives 26, so any jump,
however large, passed. At trtol=3 the same step is rejected. This explains why the flipped point
was kept, not why Newton's iteration found it. The tt 50 mA HS flip of the L6 table (0.76 ns
after 1.57 and 2.48 ns) gives 19.4, at the edge of the bound, so the formula does not decide
that case.

## Extracted kit cells

From design review M7 on, the sequencer and the logic of pulse_gen and zcd use the kit cells
extracted from their layouts, with junction areas, node capacitance and a wire load by fan-out
on every logic net (README, Kit cells and wire loads). The tt `steady` record at 10 mA was run
before and after with `signoff sim signoff/ourpulsebuck.toml steady --corner tt --at iload=10m
--samples 0` at trtol=3 (schematic).

| Netlist | CPU | Time points | Pulses, state changes | Period spread |
|---|---|---|---|---|
| kit SPICE, no wire loads | 1,519 s | 40,026 | 24, 0 | 18.2 % |
| extracted, comparator before M8 | 582 s | 16,042 | 8, then stopped | no value |
| extracted, comparator after M8 | 1,386 s | 43,409 | every period, 0 | 0.93 % |

In the second run six flip-flops and the HS latch changed state at 19.345 us with the clock low,
RST_N high and REQ high. A window rerun of the same deck from 19.30 to 19.36 us with every node
saved followed the same trajectory and showed the change inside one accepted step of 0.54 ns
after steps of 2.03 and 4.04 ns: BIAS_EN and DRV_EN fell with the flip-flops, and R_HS rose only
through DRV_B. Here (h0 + h1)(h0 + h1 + h2) is 17.0 ns squared against 46 h0 squared of
13.5 ns squared, so the step passed the truncation check at trtol=3, as the bound above says it
can. The extra node capacitance did not prevent it. The third run, with the comparator of
hyst_cmp-real-load-and-bias.md, kept every state to the end. Up to 19.3 us the extracted
netlist took 12,915 points against 11,477 on the kit's SPICE, about 12% more, at about the same
CPU a point.
