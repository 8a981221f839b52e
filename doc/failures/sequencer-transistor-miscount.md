# Sequencer: kit flip-flops miscounted in the converter benches

## Symptom

In the converter benches PGOOD never rose within 30 us, although the RTL and the gate netlist
pass every step of `make test`. The sequencer alone, as kit transistors, went from BIAS_EN to
CMP_EN in 27 to 29 clock cycles instead of 32, and its counter went from 5 to 7 and from 11 to 13.

## Causes

- The synthesised clock gate was a latch and an AND gate of the smallest drive, which gave slow
  edges to all 22 flip-flops.
- The main cause was numerical. With ngspice's default truncation tolerance (trtol 7), and even
  more with `abstol=1e-9 chgtol=1e-13`, the time step across a clock edge was long enough that a
  flip-flop kept its old output with its D input settled for 55 ns. With a 0.05 ns maximum step the
  same netlist counted correctly.

## Fixes

- The RTL instantiates the kit's clock gate (sky130_fd_sc_hd__dlclkp_4) for synthesis, and keeps
  the latch model for RTL simulation.
- The step compares use `>=`, so a skipped count can no longer stall a step.
- With `trtol=1` the count is exact (0, 1, 2 ... 15 at every gated clock edge), but at about five
  times the CPU time, which CI cannot afford. The benches therefore run at the default trtol, and
  the sequencer's step lengths in the converter benches can be off by a few cycles. The exact step
  timing is held by the RTL and gate-netlist tests of `make test`. This stays open.
- `synth/write_spice.tcl` now writes node names in letters, digits and underscores only, since
  Yosys names hold ':' and '.'.
