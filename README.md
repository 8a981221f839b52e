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
                                        │ sense-FET,  │─LS─►│        │─GN─►│ power_nmos │
 SW, PGND ─►│ zcd │─ZC, VL─────────────►│ C_T, state  │     └────────┘     │ damper     │
                                        └─────────────┘                    └────────────┘
 CLK, EN, RST_N ─►│ sequencer │─BIAS_EN, CMP_EN, DRV_EN, SOFT, PGOOD      bias ─► every block
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with
KLU, `chgtol=1e-16` and gear integration, and comes from one run: `.ci/run` of commit c356263 in
a clean clone, whose `signoff run` took 73 minutes on eight cores. Its verdict was SIGNOFF FAIL,
because three of the project's own rows below were not yet on the open list, and the bench-time
report stopped at the command bench, which has no deck. Two of the rows are now open, the third
was a fault of the count, and the report is mended; the fixes that followed change no circuit or
trajectory. "open" means that the row is listed in
`signoff/pending` with its reason.

| Row | Figure | Limit | Worst (corner, load) | Status |
|---|---|---|---|---|
| function_typical | steady.vout_error_pct, 10 and 50 mA, tt | 3 % | 1.46 % (tt, 10 mA) | met |
| function_corners | steady.vout_error_pct, 10 and 50 mA | 3 % | 2.51 % (ff_hot, 50 mA) | met |
| vout_accuracy | steady.vout_error_pct, 1, 50, 100 mA, 3 mismatch samples | 3 % | 3.03 % (ff_hot, 50 mA, sample 3); no value at ff_hot 1 mA sample 1 | open |
| ripple_100ma | steady.ripple_mv, 100 mA | 15 mVpp | 14.2 mVpp (ff_hot) | met |
| periodic_switching | steady.period_var_pct, 10, 50, 100 mA | 10 % | 108 % (tt, 10 mA) | open |
| negative_current | steady.il_neg_ma, 1 mA | 10 mA | 1.81 mA (ss_cold) | met |
| wake_peak_current | wake.il_peak_ma, 10 and 100 mA | 400 mA | no value: the runs pass their 40 minutes | open |
| wake_time | wake.wake_time_us, 10 mA | 25 us | no value: the runs pass their 40 minutes | open |
| wake_overshoot | wake.vout_peak_v, 10 mA | 1.26 V | no value: the runs pass their 40 minutes | open |
| efficiency_50ma | steady.efficiency_pct, 50 mA | at least 80 % | 88.4 % (ss_cold) | met |
| shutdown_current | shutdown.iin_ua, ff_hot | 5 uA | 0.40 uA | met |
| noload_current | noload.iin_ua, tt | 150 uA | 48.7 uA | met |
| load_step_undershoot | step.undershoot_mv | 40 mV (stretch) | 35.6 mV (ss_cold) | met |
| efficiency_50ma_stretch | steady.efficiency_pct, 50 mA, tt | 90 % (stretch) | 93.9 % | met |
| loop_stability | step.recovery_us | 10 us | 2.86 us (ff_hot) | met |
| bias_startup | bias.start_us | 2 us | 0.071 us (ss_cold) | met |
| model_agreement | model.fsw_error_pct | 15 % | no model yet | open |
| logic_bench | logic.failures | 0 | no bench yet | open |
| logic_reset | logic.unknown_outputs | 0 | 0 | met |
| flow_slack_slow, flow_slack_fast, flow_violations | flow | 0 ns, 0 | no flow script yet | open |

The efficiency figures depend on the integration method by about 6 points
(doc/failures/converter-integration-method.md), so read them as estimates.

Rows of the project's own, from the same run:

| Row | Limit | Worst | Status |
|---|---|---|---|
| steady_state_changes | 0 | 1 (tt, 100 mA) | open |
| steady_state_changes_mismatch | 0 | 6 (tt, 100 mA, sample 1) | open |
| steady_ls_unarmed | 0 | 0 | met |
| steady_ls_unarmed_mismatch | 0 | 1 (ss_cold, 100 mA, sample 1) | open |
| step_state_changes, step_ls_unarmed | 0 | 0 | met |
| noload_state_changes, noload_ls_unarmed | 0 | 0 | met |
| noload step lengths against the RTL (3, 32, 4, 2, 64 cycles), noload_pgood_end | 0, at least 1 | 0, 1 | met |
| shutdown step lengths against the RTL (also 3 and 8 cycles of parking), shutdown_pgood_end | 0, at most 0 | 0, 0 | met |
| shutdown_state_changes | 0 | 6 in that run, a fault of the record and the count (doc/failures/converter-record-faults.md); 0 in a `signoff sim` rerun of the ff_hot record with the mended probes and count | met in the rerun |
| shutdown_ls_unarmed | 0 | 0 | met |
| wake counts and step lengths | 0 | no value: the runs pass their 40 minutes | open |
| pulse_gen_ls_unarmed | 0 | 0 at every corner | met |
| pulse_gen_cases | 0 | 10 (ff_hot) | open |
| pmos_resistance, nmos_resistance | 0.8, 0.4 ohm | 0.697, 0.364 ohm (ss_cold) | met |
| pmos_leakage, driver_parked_leakage | 2, 0.5 uA | 0.0097, 0.0048 uA (ff_hot) | met |
| dead_time_rise, dead_time_fall | 1 to 5 ns | 1.49 to 3.62 ns | met |
| injection_ramp, injection_return, midpoint_time_constant | 30 mV, 20 %, 1 to 3 us | 26.8 mV, 18.5 %, 1.14 to 1.76 us | met |
| comparator_hysteresis, comparator_delay, comparator_current | 1 to 3 mV, 10 ns, 60 uA | 2.00 to 2.49 mV, 9.5 ns, 57.1 uA | met |
| zero_cross_trip, zero_cross_delay | 15 to 25 mA, 20 ns | 19.5 to 24.2 mA, 19.1 ns | met |
| valley_run, valley_soft | 150 to 250, 60 to 100 mA | 161 to 180, 71 to 81 mA | met |
| pulse_charge | 17 to 23 nC | 18.6 to 21.5 nC | met |

## What the waveforms show

The preset `steady` records at tt (run "sim", gear integration) were read once, with the cycle
state, the coil current and Vout saved. At 10 mA the converter ran in DCM: high-side pulses of
up to 387 ns with the coil near 97 mA, each followed by a low side of 118 to 123 ns that ended on
ZC with 27 to 29 mA left in the coil, about every 2.6 us, and Vout at 1.216 V over the last 3 us.
One request gave a 6 ns high-side pulse that ended without a charge trip and was followed by a
full pulse 9 ns later, which alone sets the 108 % period spread of that run. At 50 mA four of 34
high-side pulses ended after about 80 ns without a trip, again followed by a full pulse some
85 ns later. No low side began without a trip and no flip-flop changed state in either record.
The high-side pulse cut short without a trip is the open fault of design review L6.

In the preset `step` run at tt with trapezoidal integration a low-side pulse ended after 12.7 ns
with 116 mA in the coil, and in the next time step the sequencer's flip-flops changed state
without a clock, which switched the bias off. Gear integration kept the state in that deck
(doc/failures/latch-state-flips.md), and gear and trapezoidal integration disagree on the
efficiency by about 6 points (doc/failures/converter-integration-method.md). Even with gear, two
`steady` runs at tt and 100 mA changed sequencer latches without a clock. A window rerun of one
with every node saved shows a held latch (req_sync_0) take its other state in a 0.98 ns step in
which its inputs, its clock and both supplies stayed still, so the solver, not the circuit, moved
it; that fault is not removed yet.

## Simulation time

Every bench runs with `chgtol=1e-16` and gear integration, so that kit latches keep their state.
That bound makes each edge of the 16 MHz clock cost about 240 time points in the whole
converter, about 120 s of one core a clocked microsecond, whether or not a flip-flop switches,
because the clock edge excites the bond wires and decoupling of the logic supply. `steady` and
`step` therefore start at regulation with the sequencer preset in RUN (`benches/preset_run.spice`
and the preset that the synthesis step writes from the RTL) and CLK held low. A preset `steady`
run at tt took about 5 minutes of one core at 10 mA (66 us) and 4 minutes at 50 mA (16 us).
`wake`, `noload` and `shutdown` run the clock, and their records need 11 to 40 us of it: `noload`
and `shutdown` took over 30 minutes alone, and the `wake` records do not finish within their 40
minutes (doc/failures/sequencer-wake-cpu.md). `.ci/run` prints the longest and the total run time
of each bench.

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
xschem, Yosys with read_slang, Icarus Verilog, tclsh with tcllib, and `signoff`, the project's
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
| `tests/` | sequencer tests and measurement tests |
| `doc/` | design review, power switch choice, design failures |
