# Converter benches: kit latches change state without a clock

## Symptom

Converter runs lost regulation now and then after several microseconds of normal pulses. In one
accepted time step, with the gated clock at 0 V, RST_N high and the supplies steady, sequencer
flip-flops and the pulse generator's HS latch changed state. BIAS_EN or CMP_EN fell, or a pulse
began with the low side, or a high-side pulse was cut to a few nanoseconds. No physical path
does either: the solver accepted a point on the latch's other stable solution.

## Cause

ngspice accepts a time step when the truncation error of every capacitor charge is small against
a tolerance. Two parts of that check let a latch jump:

- At the default chgtol of 1e-14 C the bound of a node inside a kit cell, which carries about
  1e-15 C, is ten times looser than its own charge allows.
- For second-order gear the tolerance is reltol times each charge's own current. For a charge
  that jumps by dq within the last step h0, after steps h1 and h2, dq cancels, and the step is
  kept whenever (h0 + h1)(h0 + h1 + h2) exceeds about 20 h0 squared at trtol=7, or about 46 h0
  squared at trtol=3. So a short step that follows longer ones can carry a jump of any size.

In the ff_hot 50 mA `steady` record of the clean-clone `.ci/run` of commit f1f7f0c, the HS
latch, ZC and eight flip-flops changed together in one accepted 0.98 ns step after steps of 2.36
and 4.10 ns (26 h0 squared), read in a window rerun with every node saved, and the converter
stopped after three pulses. Why Newton's iteration found the other solution is not known.

## Fix

Every bench runs with `klu chgtol=1e-16 method=gear trtol=3`, set once in the [spice] options of
`signoff/ourpulsebuck.toml`. Reruns of the ff_hot 50 and 100 mA decks kept every state at trtol=3
and at reltol=3e-4 (period spreads of 1.61 and 2.23%), while itl4=3, 2 fF on every latch node, an
ideal sequencer supply and trtol=5 did not. trtol=3 costs about 2.5 times the CPU of trtol=7. The
sequencer was cut to 836 transistors to pay for it (sequencer-wake-cpu.md).

trtol=3 narrows the window but does not close it. On the extracted kit cells with the comparator
before design review M8, the tt 10 mA record changed six flip-flops and the HS latch at
19.345 us in one accepted 0.54 ns step after 2.03 and 4.04 ns (17.0 against 13.5 ns squared),
read in a window rerun with every node saved. With the reworked comparator the same record kept
every state to the end.

## Extracted kit cells

The sequencer and the logic of pulse_gen and zcd use the kit cells extracted from their layouts,
with junction areas, node capacitance and a wire load by fan-out (design review M7). On the tt
10 mA `steady` record at trtol=3 (schematic, `signoff sim`):

| Netlist | CPU | Time points | Pulses, state changes | Period spread |
|---|---|---|---|---|
| kit SPICE, no wire loads | 1,519 s | 40,026 | 24, 0 | 18.2 % |
| extracted, comparator before M8 | 582 s | 16,042 | 8, then stopped | no value |
| extracted, comparator after M8 | 1,386 s | 43,409 | every period, 0 | 0.93 % |

Up to 19.3 us the extracted netlist took about 12% more points at about the same CPU a point.
The extra node capacitance did not prevent the flip in the second run.

## Check

Every converter bench saves every flip-flop's slave latch, the gated clock and RST_N. The
measurement counts the crossings with no gated clock edge in the 3 ns before them
(`state_changes`) and the low-side pulses that no charge trip armed (`ls_unarmed`). Both are rows
of the project's own configuration with limit 0 in every converter run, and a run that shows a
change is listed in `signoff/pending` with the step read in its window rerun.
