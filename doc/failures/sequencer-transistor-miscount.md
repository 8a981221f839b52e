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
- The bench clock now has 0.2 ns edges instead of 1 ns. The sequencer alone, as kit transistors
  over 7.5 us at tt, ss_cold and ff_hot, then counts exactly at the default tolerances: BIAS_EN
  0.250 us, CMP_EN 32 cycles later, DRV_EN 4 cycles after that and, with REQ held low, PGOOD
  69 cycles after DRV_EN, as in the RTL test. With 1 ns edges the same deck gave BIAS_EN one
  cycle early and CMP_EN after 12 cycles. Tighter tolerances alone did not fix it reliably
  (trtol 1 to 3 still added or dropped a count at one corner), and with chgtol=1e-16 the first
  0.13 us of a converter bench took about forty times as long. Edges of 0.1 ns and 0.05 ns miscounted again at tt, so the
  0.2 ns edge is an empirical setting and the step lengths in the converter benches are read
  back in every diagnostic run.
- In a converter bench at tt (steady, 10 mA, schematic) the sequence is now exact: BIAS_EN at
  0.2505 us, CMP_EN at 2.2505 us, DRV_EN at 2.5006 us, SOFT low at 2.938 us and PGOOD at
  6.820 us.
- The miscounts also parked the converter at random: in a wake run at tt into 100 mA, DRV_EN
  and PGOOD fell 2 us after PGOOD had risen, and the converter started again from OFF. This is
  the most likely cause of the lost regulation in two ff_hot mismatch samples (see
  ff_hot-mismatch-regulation.md), where the pulses stopped for 4.5 us.
- The bench clock used to stop after a fixed 144 cycles. A sequencer that had miscounted then
  froze with SOFT high or PGOOD low. It now stops about 1.6 us after PGOOD rises, whenever that
  is (benches/board.spice, clock_stops).
- `synth/write_spice.tcl` now writes node names in letters, digits and underscores only, since
  Yosys names hold ':' and '.'.
