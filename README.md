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

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 by
`signoff run` on commit 7994b8c, except the block rows, which come from `signoff sim` of each
block bench at tt, ss_cold and ff_hot on the same schematics. "Worst" is the worst value over the
runs that had finished when this page was written. A row marked "open" is listed in
`signoff/pending` with its reason. Rows marked "not read" have a bench that CI runs, but their
runs had not finished when this page was written.

| Row | Figure | Limit | Worst so far | Status |
|---|---|---|---|---|
| function_typical | steady.vout_error_pct, 10 and 50 mA, tt | 3 % | 1.73 % (10 mA) | met |
| function_corners | steady.vout_error_pct, 10 and 50 mA | 3 % | 2.45 % (ff_hot, 50 mA) | met |
| vout_accuracy | steady.vout_error_pct, 1, 50, 100 mA, 3 mismatch samples | 3 % | 16.5 % (ff_hot, 100 mA, sample 2) | open |
| ripple_100ma | steady.ripple_mv, 100 mA | 15 mVpp | 14.5 mV (ff_hot) | met |
| periodic_switching | steady.period_var_pct, 10, 50, 100 mA | 10 % | 171 % (tt, 10 mA) | open |
| negative_current | steady.il_neg_ma, 1 mA | 10 mA | 2.36 mA (ss_cold) | met |
| efficiency_50ma | steady.efficiency_pct, 50 mA | at least 80 % | 88.8 % (tt) | met at tt, ss_cold, ff_hot |
| efficiency_50ma_stretch | steady.efficiency_pct, 50 mA, tt | 90 % (stretch) | 88.8 % | printed |
| wake_peak_current | wake.il_peak_ma, 10 and 100 mA | 400 mA | | not read |
| wake_time | wake.wake_time_us, 10 mA | 25 us | | not read |
| wake_overshoot | wake.vout_peak_v, 10 mA | 1.26 V | | not read |
| shutdown_current | shutdown.iin_ua, ff_hot | 5 uA | | not read |
| noload_current | noload.iin_ua, tt | 150 uA | | not read |
| loop_stability | step.recovery_us | 10 us | | not read |
| load_step_undershoot | step.undershoot_mv | 40 mV (stretch) | | not read |
| bias_startup | bias.start_us | 2 us | 0.070 us (ss_cold) | met |
| model_agreement | model.fsw_error_pct | 15 % | | open, no model yet |
| logic_reset | logic.unknown_outputs | 0 | 0 | met |
| logic_bench | logic.failures | 0 | | open, no model bench yet |
| flow_slack_slow, flow_slack_fast, flow_violations | flow | 0 ns, 0 | | open, no flow script yet |

Block budgets of the plan, from the block benches:

| Row | Limit | Worst | Status |
|---|---|---|---|
| pmos_resistance | 0.8 ohm | 0.697 ohm (ss_cold) | met |
| pmos_leakage | 2 uA | 0.0097 uA (ff_hot) | met |
| nmos_resistance | 0.4 ohm | 0.364 ohm (ss_cold) | met |
| dead_time_rise, dead_time_fall | 1 to 5 ns | 1.49 to 3.62 ns | met |
| driver_parked_leakage | 0.5 uA | 0.0048 uA (ff_hot) | met |
| injection_ramp | 30 mV at tt | 26.5 mV | met |
| injection_return | 20 % | 13.1 % (tt) | met |
| midpoint_time_constant | 1 to 3 us | 1.93 to 2.96 us | met |
| comparator_hysteresis | 1 to 3 mV | 2.00 to 2.48 mV | met |
| comparator_delay | 10 ns | 9.9 ns (ss_cold) | met |
| comparator_current | 60 uA | 57.1 uA (ff_hot) | met |
| zero_cross_trip | 15 to 25 mA | 7.6 mA (ss_cold) | open |
| zero_cross_delay | 20 ns | 19.1 ns (ss_cold) | met |
| valley_run | 150 to 250 mA | 161 to 181 mA | met |
| valley_soft | 60 to 100 mA | 59.2 mA (ss_cold) | open |
| pulse_charge | 17 to 23 nC | 18.6 to 21.4 nC | met |

The steady-state waveforms at tt are in `doc/steady_10ma_tt.png` and `doc/steady_50ma_tt.png`
(made by `doc/plots/steady_waveforms.py` from the `steady` records of that run).

## What the waveforms show

The converter regulates as transistors at the typical corner. At 10 mA each request (REQ high
for about 40 ns) starts one 390 ns high-side pulse with a 100 mA coil peak, and the low-side
pulse ends on ZC near 12 mA, so the converter runs in DCM at about 400 kHz. In the 70 us
`steady` record at tt, 26 of 27 requests gave exactly one pulse. Once, at 49.4 us, REQ was still
high when the blanking ended and a second, 220 ns pulse followed from 89 mA, which lifted Vout by
18 mV. The spacing of single pulses also spreads by about 16% (2.4 to 2.8 us). At 100 mA the
requests start 200 ns pulses from a 66 mA valley about every 280 ns, so the converter runs in CCM
near 3.5 MHz with the coil between 66 and 136 mA. In the last 6 us at tt, 22 of 23 pulses were
single, and one extra 17 ns pulse followed 34 ns after its predecessor. Near the DCM boundary (50 mA) the second pulse after the blanking is
frequent. The comparator lags the injected ramp by about 14 mV, so REQ can fall only after the
charge-bound pulse has ended. This is the open item on periodic switching. The waveforms (SW,
coil current, Vout, REQ, HS, LS, GP and GN) were read from `steady` runs at tt on the schematic.

## Simulation time

A converter run is long because the sequencer's 1,300 kit transistors are evaluated at every time
point and each edge of the 16 MHz clock costs about 40 points. With KLU and default tolerances a
`steady` run at tt costs about 40 to 50 CPU seconds for each simulated microsecond while the
clock runs, so the 50 mA record (19 us) takes about 15 CPU minutes, well over the 3 minutes that
were planned. The `steady` and `step` benches therefore stop the bench clock 2 us after PGOOD,
once the sequencer has gated it internally. The `wake`, `noload` and `shutdown` benches keep the
clock running, because its edges are part of what they measure.

With the bench clock stopped after PGOOD, a `steady` run at tt took about 10 minutes for 50 mA
(19 us) and about 11 minutes for 1 mA (97 us) on one core each, eight at a time. The full
`signoff run` has about 55 converter runs and is expected to take between 80 and 110 minutes
on eight cores, well over the 30 minutes aimed at. Most of that is the 16 MHz clock edges while
the sequencer counts, and the 20-period records at 10 mA.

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
