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

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with
KLU, `chgtol=1e-16` and gear integration, and comes from one run: `.ci/run` of commit f1f7f0c in
a clean clone. That run allowed the `wake` runs 90 minutes and the `steady` runs 40; it took
112 minutes on eight cores and ended SIGNOFF FAIL, because its failures were not yet on the open
list. The committed configuration allows `wake` 40 minutes, which keeps the sign-off inside the
CI time but stops every wake run before it ends (they need 54 to 82 minutes). The wake figures
below are those of the 90-minute runs. "open" means that the row is listed in `signoff/pending` with its
reason. Many of the open rows come from kit latches that changed state inside one time step
(doc/failures/latch-state-flips.md): in five `steady` records the sequencer lost its state and
the converter stopped switching after one to three pulses. In a window rerun of the ff_hot 50 mA
record, the HS latch and eight flip-flops changed together within one accepted 0.98 ns step of a
quiet state, and reruns of the ff_hot 50 and 100 mA decks at trtol=3 kept their state at about
2.5 times the CPU, which the CI time does not allow yet.

| Row | Figure | Limit | Worst (corner, load) | Status |
|---|---|---|---|---|
| function_typical | steady.vout_error_pct, 10 and 50 mA, tt | 3 % | 1.47 % (tt, 50 mA) | met |
| function_corners | steady.vout_error_pct, 10 and 50 mA | 3 % | 1.47 % (tt, 50 mA); no value at ff_hot 50 mA (record stopped) | open |
| vout_accuracy | steady.vout_error_pct, 1, 50, 100 mA, 3 mismatch samples | 3 % | 3.04 % (ff_hot, 50 mA, sample 3); no value in three samples (records stopped) | open |
| ripple_100ma | steady.ripple_mv, 100 mA | 15 mVpp | 6.5 mVpp (tt); no value at ff_hot (record stopped) | open |
| periodic_switching | steady.period_var_pct, 10, 50, 100 mA | 10 % | 1490 % (ff_hot, 10 mA, latch flips); 4.45, 4.43, 11.9 % at tt | open |
| negative_current | steady.il_neg_ma, 1 mA | 10 mA | 1.81 mA (ss_cold); no value at ff_hot (run past 40 minutes) | open |
| wake_peak_current | wake.il_peak_ma, 10 and 100 mA | 400 mA | 346 mA (ff_hot, 10 mA); no value at tt and ff_hot 100 mA | open |
| wake_time | wake.wake_time_us, 10 mA | 25 us | 21.3 us (ss_cold) in 90-minute runs | open (time-out at 40 minutes) |
| wake_overshoot | wake.vout_peak_v, 10 mA | 1.26 V | 1.222 V (ff_hot) in 90-minute runs | open (time-out at 40 minutes) |
| efficiency_50ma | steady.efficiency_pct, 50 mA | at least 80 % | 88.8 % (ss_cold); no value at ff_hot | open |
| shutdown_current | shutdown.iin_ua, ff_hot | 5 uA | 0.40 uA | met |
| noload_current | noload.iin_ua, tt | 150 uA | 48.7 uA | met |
| load_step_undershoot | step.undershoot_mv | 40 mV (stretch) | 36.2 mV (ss_cold) | met |
| efficiency_50ma_stretch | steady.efficiency_pct, 50 mA, tt | 90 % (stretch) | 94.0 % | met |
| loop_stability | step.recovery_us | 10 us | 4.52 us (ff_hot) | met |
| bias_startup | bias.start_us | 2 us | 0.071 us (ss_cold) | met |
| model_agreement | model.fsw_error_pct | 15 % | no model yet | open |
| logic_bench | logic.failures | 0 | no bench yet | open |
| logic_reset | logic.unknown_outputs | 0 | 0 | met |
| flow_slack_slow, flow_slack_fast, flow_violations | flow | 0 ns, 0 | no flow script yet | open |

The efficiency figures depend on the integration method by about 6 points
(doc/failures/converter-integration-method.md), and at the benches' trtol=7 the switching
frequency and period spread carry a numerical error (doc/failures/converter-time-step-accuracy.md),
so read them as estimates.

Rows of the project's own, from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| wake_time_full_load (100 mA, design review L10) | 25 us | 19.0 us (ss_cold); no value at tt and ff_hot | open |
| steady_state_changes, steady_ls_unarmed | 0 | 34 and 2 (ff_hot, 10 mA); no value at ff_hot 50 and 100 mA | open |
| steady_state_changes_mismatch, steady_ls_unarmed_mismatch | 0 | 39 (ff_hot, 100 mA, sample 1); no value in three samples | open |
| step_state_changes | 0 | 126 (ff_hot) | open |
| step_ls_unarmed | 0 | 0 | met |
| noload_state_changes, noload_ls_unarmed | 0 | 0 | met |
| noload step lengths against the RTL (3, 32, 4, 2, 64 cycles), noload_pgood_end | 0, at least 1 | 0, 1 | met |
| shutdown step lengths against the RTL (also 3 and 8 cycles of parking), shutdown_pgood_end | 0, at most 0 | 0, 0 | met |
| shutdown_state_changes | 0 | 14 (ff_hot) | open |
| shutdown_ls_unarmed | 0 | 0 | met |
| wake counts and step lengths | 0 | exact with no change at tt and ss_cold 10 mA and ss_cold 100 mA; 31 changes and PGOOD 14 cycles late at ff_hot 10 mA (90-minute runs) | open |
| pulse_gen_ls_unarmed, pulse_gen_cases | 0 | 0 at every corner | met |
| pmos_resistance, nmos_resistance | 0.8, 0.4 ohm | 0.697, 0.364 ohm (ss_cold) | met |
| pmos_leakage, driver_parked_leakage | 2, 0.5 uA | 0.0097, 0.0048 uA (ff_hot) | met |
| dead_time_rise, dead_time_fall | 1 to 5 ns | 1.49 to 3.62 ns | met |
| injection_ramp, injection_return, midpoint_time_constant | 30 mV, 20 %, 1 to 3 us | 26.8 mV, 18.5 %, 1.14 to 1.76 us | met |
| comparator_hysteresis, comparator_delay, comparator_current | 1 to 3 mV, 10 ns, 60 uA | 2.00 to 2.49 mV, 9.5 ns, 57.1 uA | met |
| zero_cross_trip, zero_cross_delay | 15 to 25 mA, 20 ns | 19.5 to 24.2 mA, 19.1 ns | met |
| valley_run, valley_soft | 150 to 250, 110 to 180 mA | 161 to 180, 137 to 154 mA | met |
| pulse_charge | 17 to 23 nC | 18.6 to 21.5 nC | met |

## What the waveforms show

The preset `steady` records at tt were read pulse by pulse with `signoff sim` (10 and 50 mA
before the soft valley change of design review L10, 100 mA after it; SOFT is low in these runs),
with the cycle state, the coil current and Vout saved.

- 10 mA: DCM. Each request gave a high-side pulse of 385 ns that ended on its charge trip with
  about 93 mA in the coil, then a low side that ended on ZC, every 2.4 to 2.7 us. Once, at
  61.85 us, HS lasted 1.8 ns and a full pulse followed 1.7 ns later; that alone sets the 108 %
  period spread of the run.
- 50 mA: DCM near the CCM boundary, 1.95 MHz. Three of 34 high-side pulses stopped after 79 to
  84 ns and went on within 0.8 ns.
- 100 mA: CCM, 3.7 MHz. High-side pulses of 183 to 207 ns from a valley of 78 to 88 mA to a peak
  of 119 to 129 mA, low sides of 45 to 77 ns. One HS lasted 0.7 ns and went on 0.9 ns later.

No low side began without a charge trip and no flip-flop changed state in these records. Window
reruns with every node saved show the short HS at 10 and 50 mA to be the pulse generator's HS
latch leaving its state within one accepted time step with its set and reset inputs at 0 V
(doc/failures/latch-state-flips.md, design review L6). The same decks rerun with trtol=1 gave
exactly one pulse for each request at 10, 50 and 100 mA, with period spreads of 0.68, 2.04 and
1.65 %, against 108, 5.95 and 11.9 % at the benches' trtol=7; at trtol=7 the charge of each
pulse comes out about 10 % low and the period scatter is mostly numerical
(doc/failures/converter-time-step-accuracy.md). Those reruns cost 4.5 to 8 times the CPU, so
the benches keep trtol=7 and periodic_switching stays open.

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

Every bench runs with `chgtol=1e-16` and gear integration, so that kit latches keep their state
more often. That bound makes each edge of the 16 MHz clock cost about 240 to 350 time points in
the whole converter, 120 to 140 s of one core a clocked microsecond, whether or not a flip-flop
switches; in a 0.5 us window of the `wake` deck, replacing the bond-wire inductors or the clock
source's corners each about halved the points (doc/failures/sequencer-wake-cpu.md). A clock without
breakpoints halved the points but let the sequencer's flip-flops change state between edges, so
the bench clock stays a pulse source. `steady` and `step` therefore start at regulation with the
sequencer preset in RUN (`benches/preset_run.spice` and the preset that the synthesis step
writes from the RTL) and CLK held low: a `steady` run at tt took about 6.5 minutes of one core
at 10 mA (66 us) and 4 minutes at 50 mA (16 us). `wake`, `noload` and `shutdown` run the clock:
in the clean-clone `.ci/run` of commit f1f7f0c, `noload` took 34 minutes, `shutdown` 42 and the
six `wake` runs 54 to 82 minutes each, which is why the committed `wake` bench stops at 40
minutes. The benches' trtol is the default 7; trtol=1, at which the period spread and pulse
charge come out right, costs 4.5 to 8 times as much (doc/failures/converter-time-step-accuracy.md).
`.ci/run` prints the longest and the total run time of each bench.

The extracted kit cells and wire loads cost little. The tt `steady` run at 10 mA
(`signoff sim signoff/ourpulsebuck.toml steady --corner tt --at iload=10m --samples 0`, trtol=3,
schematic) took 1,519 s of CPU and 40,026 time points on the kit's SPICE, and 1,386 s and
43,409 points on the extracted cells with the reworked comparator, both sharing the machine with
three to five other runs. The sequencer preset test (`make test-preset`) keeps 110 time points a
deck and took 17.8 s of CPU in all against 12.3 s.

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
| PGOOD | output | power good, high when regulating |

## Getting started

You need the SKY130 PDK (sky130A) under `$PDK_ROOT` and these tools on the path: ngspice 45,
xschem, Magic, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and `signoff`, the project's
sign-off command. `.ci/run` installs the Debian packages (make, tcl, tcllib) and runs everything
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
