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

RESULTS_TABLE

## What the waveforms show

The converter regulates as transistors at the typical corner. At 10 mA each request (REQ high
for about 40 ns) starts one 390 ns high-side pulse with a 100 mA coil peak, and the low-side
pulse ends on ZC near 12 mA, so the converter runs in DCM at about 400 kHz. In the 70 us
`steady` record at tt, 26 of 27 requests gave exactly one pulse. Once, at 49.4 us, REQ was still
high when the blanking ended and a second, 220 ns pulse followed from 89 mA, which lifted Vout by
18 mV. The spacing of single pulses also spreads by about 16% (2.4 to 2.8 us). At 100 mA each
request starts one 210 ns pulse from a 75 to 80 mA valley, and the low side hands over to the
next pulse after the blanking, so the converter runs in CCM at about 3.4 MHz with the coil
between 72 and 130 mA. Near the DCM boundary (50 mA) the second pulse after the blanking is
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
clock running, because its edges are part of what they measure. CI_TIME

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
