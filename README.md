# ourpulsebuck

ourpulsebuck is a synchronous step-down converter macro for SKY130 power-management chips. It
turns a 1.62 to 1.98 V supply into 1.2 V at 0 to 100 mA with an off-chip 2.2 uH coil and a
1 uF ceramic capacitor. A hysteretic comparator watches the divided output, with a ramp that
follows the coil current injected from the switch node. Each request starts one on-pulse, and a
pulse generator ends it when the charge sensed through a sense-FET of the power PMOS reaches
about 20 nC, so every pulse delivers a bounded charge. Only that charge trip arms the low side,
which conducts until a zero-cross comparator finds the coil current near zero (DCM) or the next
request arrives (CCM). A synthesised sequencer brings the blocks up in order from a 16 MHz clock
and reports power good.

## Block diagram

```
 FB ──┬─[Rtop]─ MID ─[Rbot]─ AVSS         SW ─[Rr]─ X ─[Cr]─ FB        X ─[Cc]─ MID
      │          │
 VREF ─[RC]─ REF ┴──►│ hyst_cmp │─REQ──►│ pulse_gen   │─HS─►│ driver │─GP─►│ power_pmos │─ SW ─ coil ─ VOUT (= FB)
                                        │ sense pair, │─LS─►│        │─GN─►│ power_nmos │
 SW, PGND ─►│ zcd │─ZC, VL─────────────►│ C_T, state  │     └────────┘     │ damper     │
                                        └─────────────┘◄─SD, VIN_SENSE,────│ sense FET  │
                                                          SW_SENSE         └────────────┘
 CLK, EN, RST_N ─►│ sequencer │─BIAS_EN, CMP_EN, DRV_EN, SOFT, PGOOD      bias ─► every block
```

## Results

Every figure below is from the schematic (no layout is drawn yet) with the kit cells extracted
from their layouts, simulated in ngspice 45 with `klu chgtol=1e-16 method=gear trtol=3`, and
comes from one run, `.ci/run` of commit c8e8079 in a clean clone on this machine, except the
`step` figures, which come from the `.ci/run` of commit c4e38ed, whose `step` deck (5 us after
the step) the present one equals (c8e8079's records ended 3.5 us after it, see "Simulation
time"), and the wake figures, which come from `make wake-records` on commit 3b4c4e9 (doc/wake_records.md), before the
sequencer's supply filter and the last zcd changes. "open" means that the row is listed in
`signoff/pending` with its reason. Every nominal `steady` record kept its logic state. One
mismatch sample (ff_hot, 50 mA, sample 3) lost five sequencer flip-flops at a slow REQ edge and
parked, so it gives no figure (doc/failures/steady-ss-cold-10ma-state-jump.md). Every
converter figure is taken on the benches' board (`benches/board.spice`), which is its condition:
VIN, PGND and SW through 0.5 nH and 25 mohm each, AVDD and AVSS through 1 nH and 100 mohm, a
10 uF board capacitor, the 2.2 uH, 0.1 ohm coil, the 1 uF, 20 mohm output capacitor and 1 pF on
PGOOD. The datasheet's Operating conditions give these bonds as the package and 1 pF as the most
that PGOOD drives.

| Row | Figure | Limit | Worst (corner, load) | Status |
|---|---|---|---|---|
| function_typical | steady.vout_error_pct, 10 and 50 mA, tt | 3 % | 1.21 % (tt, 10 mA) | met |
| function_corners | steady.vout_error_pct, 10 and 50 mA | 3 % | 2.39 % (ff_hot, 50 mA) | met |
| vout_accuracy | steady.vout_error_pct, 1, 50, 100 mA, 3 mismatch samples | 3 % | 3.01 % (ff_hot, 50 mA, sample 2); no value in sample 3 | open |
| ripple_100ma | steady.ripple_mv, 100 mA | 15 mVpp | 5.20 mVpp (ff_hot) | met |
| periodic_switching | steady.period_var_pct, 10, 50, 100 mA | 10 % | 7.50 % (ff_hot, 50 mA) | met |
| negative_current | steady.il_neg_ma, 1 mA | 10 mA | 2.76 mA (ss_cold) | met |
| efficiency_50ma | steady.efficiency_pct, 50 mA | at least 80 % | 93.96 % (ff_hot) | met |
| efficiency_50ma_stretch | steady.efficiency_pct, 50 mA, tt | 90 % (stretch) | 94.98 % | met |
| shutdown_current | shutdown.iin_ua, ff_hot | 5 uA | 0.646 uA | met |
| noload_current | noload.iin_ua, tt | 150 uA | 50.1 uA | met |
| wake_peak_current | wake.il_peak_ma, 10 and 100 mA | 400 mA | 288.8 mA (ff_hot) in the wake records; no value in CI | open |
| wake_time | wake.wake_time_us, 10 mA | 25 us | 20.37 us (ss_cold) in the wake records; no value in CI | open |
| wake_overshoot | wake.vout_peak_v, 10 mA | 1.26 V | 1.224 V (ff_hot) in the wake records; no value in CI | open |
| load_step_undershoot | step.undershoot_mv | 40 mV (stretch) | 37.7 mV (ss_cold) | met |
| loop_stability | step.recovery_us | 10 us | 2.05 us (ff_hot) | met |
| bias_startup | bias.start_us | 2 us | 0.071 us (ss_cold) | met |
| model_agreement | model.fsw_error_pct | 15 % | no model yet | open |
| logic_bench | logic.failures | 0 | no bench yet | open |
| flow_slack_slow, flow_slack_fast, flow_violations | flow | 0 ns, 0 | no flow script yet | open |

The nominal records regulate at +2.39 % (ff_hot, 50 mA) to -0.56 % (ss_cold, 100 mA) from 1.2 V.
The ripple figure is the peak-to-peak of Vout over the 20 measured periods: at ff_hot and
100 mA the period mean still rises by 2.6 mV across them, and the largest ripple within one
period is 2.70 mV (labelled by reading that record). The mean rises because the injection
network's Rr Cr of 8 us still settles from the preset's start at 1.195 V.

Rows of the project's own, from the same run (the block figures in it were read from the run of
c4e38ed, whose block decks and netlists are unchanged since):

| Row | Limit | Worst | Status |
|---|---|---|---|
| state_changes, ls_unarmed and hs_ends_unarmed of steady, nominal | 0 | 0 in all 12 records | met |
| the same with mismatch | 0 | no value in ff_hot 50 mA sample 3; hs_ends_unarmed 3 in ss_cold 1 mA sample 2 and 1 to 2 in the three ss_cold 50 mA samples | open |
| state_changes and ls_unarmed of noload, shutdown, step (3 corners), wake_park | 0 | 0 | met |
| step lengths against the RTL, noload, shutdown and wake_park | 0 cycles | 0 | met |
| wake_vout_pgood (Vout when PGOOD rises) | 3 % | 6.33 % (ss_cold, 10 mA, wake records) | open |
| bias_start_sequencer | 0.25 us | 0.071 us (ss_cold) | met |
| comparator_delay, comparator_delay_margin | 10, 8 ns | 7.01 ns (ss_cold) | met |
| zero_cross_delay, zero_cross_delay_margin | 20, 16 ns | 19.88 ns (ss_cold) | met, open |
| zcd_settling_zc, zcd_settling_vl | 0 | 0 | met |
| zcd_device_voltage | 1.98 V | 2.068 V (ff_hot) | open |
| pulse_charge, pulse_charge_mismatch | 17 to 23 nC | 19.86 to 21.19 nC | met |
| pulse_gen_cases | 0 | 0 | met |
| dead_time_rise, dead_time_fall | 1 to 5 ns | 1.49 to 3.62 ns | met |
| valley_run, valley_soft | 150 to 250, 110 to 180 mA | 176.9 to 192.7, 151.6 to 165.2 mA | met |

One request gave exactly one high-side pulse in the tt `steady` records read at 10 mA (24 of 24
requests, pulses of 398.8 to 402.2 ns) and at 100 mA (36 of 36, 184 to 394 ns), from
`signoff sim` of commits d5e9efd and 3b4c4e9 on the schematic. At ss_cold the HS latch of
pulse_gen can still reset inside one time step at the charge trip without arming the low side,
which ends that pulse with no low side (doc/failures/pulse_gen-hs-latch-flip.md).

## Sequencer

The sequencer is 15 sky130_fd_sc_hd__dfrtp_1 flip-flops behind one clock gate, 836 transistors
in 37 kit cells. RST_N clears every flip-flop, and EN and REQ each pass two flip-flops. Its rails
reach AVDD and AVSS through about 500 ohm each, with 10 pF of MIM across them, so the edges of
the control core and the power stage stay off its flip-flops (about 30 mV of droop at a clock
edge).

| Step | Clock cycles |
|---|---|
| EN to BIAS_EN (synchroniser) | 2 |
| BIAS_EN to CMP_EN | 8 |
| CMP_EN to DRV_EN and SOFT | 4 |
| DRV_EN to the first trip that counts (REQ low, synchronised) | at least 4, then waits with the clock stopped |
| first trip to SOFT low | 2 |
| first trip to PGOOD | 64 |
| EN low to DRV_EN and PGOOD low | at most 3, in every state |
| DRV_EN low to CMP_EN and BIAS_EN low | 8 |

The clock gate opens only where a flip-flop other than a synchroniser's first stage would change
at the next edge, or where a first stage differs from its input. With the gate closed every D
equals its Q except at a first stage, so a late or runt gated edge can only disturb a first
stage, and nothing is clocked while the soft ramp waits for the first trip, while regulating or
while parked. REQ held low counts as the first trip, so a restart with the output still charged
reaches PGOOD. In an overload REQ never falls: SOFT stays high, the soft valley limit holds the
coil current, PGOOD stays low, and EN low still parks.

## Kit cells and wire loads

The kit's standard-cell SPICE carries only W and L, so every kit cell that a built netlist uses
(the sequencer's, and the logic inside pulse_gen and zcd) is extracted by `make cells` from the
kit's own Magic layout into `build/cells/cells.spice`, with junction areas and each node's
capacitance to the substrate and no resistance. The list of cells is read from the built
netlists, so it follows the synthesis. The extracted subcircuits keep the kit's names and node
names (the RUN preset's a_1108_47# and a_1283_21# of dfrtp_1 among them). `signoff` simulates a
listed cell's own copy of a kit cell in place of the kit's SPICE, and the configuration lists
`build/cells/cells.spice` with every cell's netlist. A deck's own copy of a kit cell is replaced
by the kit's SPICE, so a block bench that instantiates kit gates directly (the REQ load of
`hyst_cmp`) simulates them without extracted capacitance. Magic's coupling extraction gave 19 to
62 fF between nodes of one dfrtp_1, more than its 52 um2 can hold, so coupling is left out.

Every logic net of the sequencer, pulse_gen and zcd carries a capacitor to ground of 2 fF plus
2 fF for each sink (kit-cell input, transistor gate, or the pin of an output port). That is 13 um
of route at 0.15 fF/um for the pin escapes and 13 um more for each sink in a placed sky130 hd
block. `synth/write_spice.tcl` adds them to the sequencer from the Yosys netlist, and
`cells/wire_load.tcl` adds them to each built xschem netlist. The sequencer carries 1,034 fF in
132 nets, pulse_gen 206 fF in 37 and zcd 58 fF in 10. Wires between blocks stay in the top cell.

## Simulation time

Every bench runs at `klu chgtol=1e-16 method=gear trtol=3`, which keeps kit latches in their
state (doc/failures/latch-state-flips.md). `steady` and `step` start with the sequencer preset in
RUN and CLK held low; `noload` and `shutdown` start in RUN with the clock running; `wake` and
`wake_park` run the clock from before EN. Each converter deck logs its analysis CPU, and
`.ci/run` prints each bench's runs, stopped runs, longest run, CPU and wall minutes and their sum.

| Bench | Runs | CPU of one run (clean-clone `.ci/run` of commit c8e8079) |
|---|---|---|
| steady, nominal and mismatch samples | 39 | up to 38 minutes, 570 in all |
| wake | 6 | stopped after 1 minute (67 to 108 minutes to the end in the wake records) |
| noload | 1 | 37 minutes |
| shutdown | 1 | 14 minutes |
| step | 3 | up to 19 minutes (records ending 3.5 us after the step) |
| wake_park | 1 | 22 minutes |
| pulse_gen | 12 | up to 11 minutes |

The whole run took 750 CPU minutes and 110 minutes on 8 cores (build and tests included),
against CI's 90; the run of commit c4e38ed had taken 1,077 CPU minutes and 152 minutes, on a
host that ran the same records slower (the tt 50 mA nominal record: 46 against 38 minutes;
doc/failures/ci-run-time.md). After the
run the `step` records end 5 us after the step again, as in c4e38ed's run, because 3.5 us read
the recovery against a final level that was still rising (the tt recovery came out 0 us); that
adds about 15 CPU minutes, and the whole `.ci/run` was not rerun for it.

`steady` starts with the coil at the load current and Vout 5 mV from 1.2 V (under it from
10 mA up, so REQ is high from the first time step, and over it at 1 mA), and allows 3 us of
settling (1 us at 100 mA), seven periods at 50 mA, and 50 us at 1 mA for a sample whose trip
lies low. The record has settled from the first period that the next one matches within 2%, and
the measurement takes the last 20 periods (2 for mismatch samples and at 1 mA), all of which
must come later, or fails the record. In the run above a nominal tt record took 8.3 minutes
at 1 mA, 32 at 10 mA, 38 at 50 mA and 33 at 100 mA, and a mismatch sample 6 to 9 minutes at
1 mA, 10 to 15 at 50 mA and 7 to 10 at 100 mA.

A `wake` run costs about 45 minutes of CPU at 10 mA run alone (tt, 2,678 s) and 67 to 70
minutes beside seven other runs, and the 100 mA runs cost more. Three recorded attempts (the
sequencer rewritten with a gated clock, three clock sources, and the ground bond wire ring
removed from the board model) did not bring it inside the CI time, because most of a wake
record's points lie in the pulses of the soft ramp and in the flip-flops' own transitions at
each clock edge (doc/failures/sequencer-wake-cpu.md). CI therefore stops each `wake` run after
1 minute and their rows stay open, and `make wake-records` runs the six decks to their end into
doc/wake_records.md. The specification's aim of 30 minutes for the whole CI is not met
(doc/failures/ci-run-time.md).

## Pinout

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | power stage and driver supply, 1.62 to 1.98 V |
| PGND | ground | power stage ground |
| AVDD | supply | control and logic supply, same rail as VIN on its own bond |
| AVSS | ground | control and logic ground |
| SW | inout | switch node to the coil |
| FB | input | output sense, top of the feedback divider and of the injection |
| VREF | input | 0.6 V reference |
| CLK | input | 16 MHz clock |
| EN | input | enable, active high |
| RST_N | input | power-on reset, active low |
| PGOOD | output | power good, high when regulating; drives at most 1 pF, so buffer it before a pad |

## Getting started

You need the SKY130 PDK (sky130A) under `$PDK_ROOT` and these tools on the path: ngspice 45,
xschem, Magic, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, python3, and `signoff`, the project's
sign-off command. `.ci/run` installs the Debian packages (make, tcl, tcllib, python3) and runs everything
below.

Run the converter at the typical corner (steady state at 10 and 50 mA, schematic) and print its
figures:

```
make typical
```

Run the project's own tests (sequencer RTL and gate netlist in Icarus, the sequencer held in RUN
by its preset as kit transistors in ngspice, measurement scripts on records with known answers):

```
make test
```

Run the six `wake` records to their end (about eight CPU hours, six at a time) and rewrite
doc/wake_records.md:

```
make wake-records
```

The whole sign-off is `make signoff`, which runs `signoff run signoff/ourpulsebuck.toml`. Its last
line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, one block a file |
| `spice/` | the top cell `ourpulsebuck`, hand-written SPICE |
| `rtl/`, `synth/` | sequencer SystemVerilog, Yosys script, the SPICE writer for kit cells and the writer of the RUN preset and probe list |
| `benches/` | converter benches, board model, RUN preset, measurement script and run-time report; `benches/blocks/` has the block benches |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `cells/` | Magic script that extracts the kit cells in use, and the wire-load rule for logic nets |
| `tests/` | sequencer tests and measurement tests |
| `doc/` | design review, power switch choice, design failures |
