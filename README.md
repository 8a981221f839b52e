# ourpulsebuck

ourpulsebuck is a synchronous step-down converter macro for SKY130 power-management chips. It
turns a 1.62 to 1.98 V supply into 1.2 V at 0 to 100 mA with an off-chip 2.2 uH coil and a
1 uF ceramic capacitor. A hysteretic comparator watches the divided output, with a ramp that
follows the coil current injected from the switch node. Each request starts one on-pulse, and a
pulse generator ends it when the charge sensed through a sense-FET of the power PMOS reaches
about 20 nC, so every pulse delivers a bounded charge. The low side conducts until a zero-cross
comparator finds the coil current near zero (DCM) or the next request arrives (CCM). A
synthesised sequencer brings the blocks up in order from a 16 MHz clock and reports power good.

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

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45. The
CI run of commit 93afd9a (the present circuits and benches) finished with SIGNOFF FAIL: 23 of 37
spec items passed; negative_current read 10.05 mA at ss_cold and 1 mA, loop_stability gave no
value at ss_cold (Vout not back within 1 % before the end of the record), and the runs that lost
the charge bound gave no value. Those losses are a simulator effect that is not removed yet (see
"What the waveforms show").
The columns name the run behind each figure:

- **e499441**: `signoff run` of commit e499441 in a clean clone, the 7 `steady` runs that
  finished (tt at 1 mA in two mismatch samples, 10 and 50 mA; ss_cold at 10 and 50 mA; ff_hot
  at 50 mA).
- **af27230**: `signoff run` of commit af27230 (same circuits, bench clock without a cycle
  count), the 13 `steady` runs that finished before it was stopped.
- **block**: `signoff sim` of each block bench at tt, ss_cold and ff_hot on the present
  schematics.
- **sim**: `signoff sim` of one converter bench at one corner on the present schematics.

A row marked "open" is listed in `signoff/pending` with its reason; "not run" means that its
bench exists and CI runs it, but no run of the present circuits has finished.

| Row | Figure | Limit | Worst seen | Run | Status |
|---|---|---|---|---|---|
| function_typical | steady.vout_error_pct, 10 and 50 mA, tt | 3 % | no value at 10 mA (pulses stopped after a latch changed state without a clock); 1.41 % at 50 mA | e499441 | not pending: run without KLU in CI |
| function_typical | | | 1.51 % (10 mA), 1.54 % (50 mA) | af27230 | met in that run |
| function_corners | steady.vout_error_pct, 10 and 50 mA | 3 % | no value at ss_cold 10 mA (pulses stopped); 2.68 % (ff_hot, 50 mA) | e499441 | open |
| vout_accuracy | steady.vout_error_pct, 1, 50, 100 mA, 3 mismatch samples | 3 % | no value at tt 50 mA sample 1 (pulses stopped) | af27230 | open |
| ripple_100ma | steady.ripple_mv, 100 mA | 15 mVpp | | | not run |
| periodic_switching | steady.period_var_pct, 10, 50, 100 mA | 10 % | 172 % (tt, 50 mA, lost charge bound); 22.8 % (ss_cold, 50 mA) | e499441 | open |
| negative_current | steady.il_neg_ma, 1 mA | 10 mA | 4.71 mA (tt, sample 1) | e499441 | met at tt |
| negative_current | | | 10.05 mA (ss_cold; in a rerun of that deck a pulse began with the low side while REQ was low) | CI of 93afd9a | open |
| efficiency_50ma | steady.efficiency_pct, 50 mA | at least 80 % | 88.4 % (ss_cold) | e499441 | met where run |
| efficiency_50ma_stretch | steady.efficiency_pct, 50 mA, tt | 90 % (stretch) | 90.8 % | e499441, CI of 93afd9a | printed |
| wake_peak_current | wake.il_peak_ma, 10 and 100 mA | 400 mA | no value at ss_cold 10 mA (pulses stopped at 30 us) | sim | open |
| wake_time | wake.wake_time_us, 10 mA | 25 us | no value at ss_cold 10 mA; Vout within 2 % near 20 us before the pulses stopped | sim | open |
| wake_overshoot | wake.vout_peak_v, 10 mA | 1.26 V | no value at ss_cold 10 mA (pulses stopped at 30 us) | sim | open |
| shutdown_current | shutdown.iin_ua, ff_hot | 5 uA | 0.41 uA | sim | met |
| noload_current | noload.iin_ua, tt | 150 uA | 48.7 uA | sim | met |
| loop_stability | step.recovery_us | 10 us | 1.41 us (tt) | sim | met at tt |
| loop_stability | | | no value at ss_cold (not back within 1 % before the record ended) | CI of 93afd9a | see pending |
| load_step_undershoot | step.undershoot_mv | 40 mV (stretch) | 30.8 mV (tt) | sim | printed |
| bias_startup | bias.start_us | 2 us | 0.070 us (ss_cold) | block | met |
| model_agreement | model.fsw_error_pct | 15 % | | | open, no model yet |
| logic_reset | logic.unknown_outputs | 0 | 0 | CI of commit 68446c5 | met |
| logic_bench | logic.failures | 0 | | | open, no model bench yet |
| flow_slack_slow, flow_slack_fast, flow_violations | flow | 0 ns, 0 | | | open, no flow script yet |

Block budgets of the plan, from the block benches on the present schematics (run "block"):

| Row | Limit | Worst | Status |
|---|---|---|---|
| pmos_resistance | 0.8 ohm | 0.697 ohm (ss_cold) | met |
| pmos_leakage | 2 uA | 0.0097 uA (ff_hot) | met |
| nmos_resistance | 0.4 ohm | 0.364 ohm (ss_cold) | met |
| dead_time_rise, dead_time_fall | 1 to 5 ns | 1.49 to 3.62 ns | met |
| driver_parked_leakage | 0.5 uA | 0.0048 uA (ff_hot) | met |
| injection_ramp | 30 mV at tt | 26.8 mV | met |
| injection_return | 20 % | 18.5 % (tt) | met |
| midpoint_time_constant | 1 to 3 us | 1.14 to 1.76 us | met |
| comparator_hysteresis | 1 to 3 mV | 2.00 to 2.48 mV | met |
| comparator_delay | 10 ns | 9.9 ns (ss_cold) | met |
| comparator_current | 60 uA | 57.1 uA (ff_hot) | met |
| zero_cross_trip | 15 to 25 mA | 19.5 to 24.2 mA | met |
| zero_cross_delay | 20 ns | 19.0 ns (ss_cold) | met |
| valley_run | 150 to 250 mA | 161 to 180 mA | met |
| valley_soft | 60 to 100 mA | 71.4 to 81.5 mA | met |
| pulse_charge | 17 to 23 nC | 18.6 to 21.4 nC | met |

The power switch, dead time, bias and pulse charge rows come from block runs of commit 7994b8c;
those blocks have not changed since.

## What the waveforms show

Two diagnostic `steady` runs of the present circuits at tt, outside signoff and with the
sequencer, REQ, HS, LS, IDLE, GN, ZC, VL, SW and the coil current saved, were read once. At
10 mA every one of 18 requests started exactly one high-side pulse of 386 to 405 ns with a coil
peak near 100 mA, and the low side ended on ZC, so the converter ran in DCM with periods of 2.31
to 2.70 us and Vout at 1.219 V over the last 3 us. At 100 mA all 21 requests gave single
pulses of 193 to 213 ns in CCM, about every 290 ns, with Vout at 1.200 V. In both runs the
sequencer gave BIAS_EN at 0.2505 us, CMP_EN 32 cycles later, DRV_EN 4 cycles after that, SOFT
low at 2.938 us and PGOOD at 6.820 us.

These records (45.5 us and 10.8 us) did not show the failure that several signoff runs of the
present circuits did: the charge bound was lost, so pulses either grew to 1.5 us with the coil at
290 mA and Vout at 1.41 V (tt, 50 mA), or stopped altogether (tt and ss_cold, 10 mA). Reruns with
the sequencer's nodes saved found the cause (doc/failures/latch-state-flips.md): in a time
step where the power stage switched, the sequencer's flip-flops changed state with no clock
edge and no reset (RUN became an unused code and BIAS_EN fell), so the bias core switched off and
the pulse generator lost its bias. No physical path does that. The same thing in the pulse
generator's IDLE/ARMED latch starts a pulse with the low side while REQ is still low, which drove
the coil to -8.7 to -11.45 mA at ss_cold and 1 mA. Neither the sparse solver, gear integration nor a 2 ns
step ceiling stopped these changes in diagnostic runs, so the benches are unchanged and the
rows they void stay pending. A first reading
of the same traces had blamed a false ZC and the zero-cross comparator's bias; that reading was
wrong, as the note on the lost charge bound now says.

The last 4 us of the af27230 records at tt, 10 and 50 mA, where both regulated, are plotted in
`doc/steady_10ma_tt.png` and `doc/steady_50ma_tt.png` (`make plots`).

## Simulation time

A converter run is long because the sequencer's 1,300 kit transistors are evaluated at every time
point and each edge of the 16 MHz clock costs about 40 points. The bench clock has 0.2 ns edges,
is cut off 1.6 us after PGOOD, and its source gives a set number of periods (10 us in `steady`
and `step`), because the edges of a running source stay time-step breakpoints even behind an open
switch: without the count, the idle stretches of a 1 mA record took about 480 time points a
microsecond and a run 23 minutes. A diagnostic `steady` run at tt, 10 mA, of 45.5 us
took 738 s of analysis on one core (with an intermediate divider); 50 us at tt and 10 mA took
577 s in a later diagnostic run. The full `signoff run` has
about 55 converter runs. The CI run of commit 93afd9a took 102 minutes on eight cores, with
the wake-up at tt and 100 mA stopped at its 40-minute time-out; the wake and step benches are now
listed first, so that their long runs start first.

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

Run the project's own tests (sequencer RTL and gate netlist in Icarus, measurement script on
records with known answers):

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
| `rtl/`, `synth/` | sequencer SystemVerilog, Yosys script and the SPICE writer for kit cells |
| `benches/` | converter benches, board model, measurement script; `benches/blocks/` has the block benches |
| `signoff/` | sign-off configuration, the locked limits and the list of open items |
| `tests/` | sequencer tests and measurement tests |
| `doc/` | design review, power switch choice, design failures |
