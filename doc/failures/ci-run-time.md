# CI: the sign-off ran past its time

## Symptom

The clean-clone `.ci/run` of commit fc0680d took 128 minutes on this machine's 8 cores and 915
minutes of CPU by its run-time table (steady 608, step 101, pulse_gen 62, wake 60, noload 37,
wake_park 19, shutdown 12, block benches 17), against CI's 90 minutes, and the project's CI
stopped it at its 120. The same benches had taken 564 CPU minutes and 76 minutes in the
clean-clone run of commit 7c34d3d: the tt 1 mA `steady` record alone took 276 s of CPU there and
342 s on the later machine. Between the two commits only comments and documents changed, so the
host, not the circuit, had grown slower.

## Cause

Every converter record costs about 1,400 to 1,750 accepted time points a switching period,
nearly all of them in the logic of pulse_gen, zcd and the driver at each edge, where
`chgtol=1e-16` takes steps of 5 to 15 ps while a kit gate switches. Each point costs about three
Newton iterations, and three quarters of an iteration's device evaluation is the sequencer's,
whose 15 flip-flops and gates sit static while CLK is held low (a tt 100 mA record of 5 us: 1,329 s of CPU,
336 s with the sequencer replaced by resistors, a measurement only, both at 26,300 accepted and
11,900 rejected points). A run with `bypass=1` had used more CPU than that whole record
when it was stopped, and a higher Newton iteration limit (itl4=20, tt 100 mA, 2 us) changed
nothing, since the rejected points are rejected by the truncation check, not by Newton.

The records were longer than their measurements need: a `steady` record ran to a fixed end
sized for the slowest corner's settling and longest period (the tt 100 mA record held 35 periods
for the 21 it measures), the `step` record held 10 us of 10 mA before the step and 8 us after
it, the pulse_gen case record ran at a 0.2 ns step ceiling, and each `wake` run held a core for
10 minutes before CI stopped it without figures.

## Fix

- `step` steps at 8 us and ends 5 us after the step: at ss_cold the recovery took 1.22 us and
  the undershoot was 37.7 mV, against 36.7 mV over the longer record.
- `noload` parks for 1 us instead of 2 and ends at 10 us; at tt it gave 50.05 uA and every
  sequencer step as the RTL.
- pulse_gen's case record runs at a 0.5 ns step ceiling; every case still ended as the cycle
  logic says at all three corners.
- A `wake` run stops after 1 minute, since it cannot end inside CI's budget
  (sequencer-wake-cpu.md); `make wake-records` runs the six to their end.
- `steady` is the first bench of the configuration, so its long nominal records start first.

Figures from `signoff sim` on the schematic, run beside up to ten other runs on 8 cores, so the
CPU figures carry that load.

## Result

The clean-clone `.ci/run` of commit c4e38ed, with the first cuts, ended SIGNOFF OPEN after 152
minutes on 8 cores and 1,077 CPU minutes (steady 835, step 79, pulse_gen 55, noload 42,
wake_park 25, shutdown 15, block benches 21, wake 6). Its `steady` records were those of the
run of commit 7c34d3d (same figures), which took 356 CPU minutes there, so the host was again
slower, by more than the cuts saved.

## Second round

After the run above, three cuts that follow from its own records:

- A mismatch `steady` sample judges only the mean of Vout, which whole periods give exactly, so
  it measures two periods instead of four.
- The 100 mA `steady` records allow 1 us of settling instead of 1.5 us: every 100 mA record of
  the run above had settled within three periods of 251 to 301 ns (0.9 us), and a record that
  settles up to about 1.3 us still holds its measured periods in the extra period at the end.
  The tt, ss_cold and ff_hot 100 mA sample 1 records settled after 1, 0 and 2 periods with it
  (`signoff sim` beside seven other runs, schematic).
- `step` ended 3.5 us after the step instead of 5 us, since the recovery had taken at most
  2.2 us; this was taken back after the run below (see there).

Tried and not kept: a 50 mA start with the coil at rest, the injection node X preset to its
operating point, so that the first pulse is already a DCM pulse. Reruns of the tt and ff_hot
50 mA `steady` deck outside signoff (signoff's start-up file, 7 us, schematic) show why the
records need their seven periods: with either start the mean of Vout over each period still
rises by 0.1 to 0.4 mV a period after 6 us (tt, present start: 1.2050 V in the second period,
1.2128 V in the thirteenth), as the injection network's coupling capacitor charges through its
resistor string (Rr 150 kohm and Cr 55 pF, 8 us by the schematic). With the coil at
rest the periods matched within 2 % from the second period at ff_hot while Vout stood at
1.2021 V and the efficiency at 76 %, against 1.2300 V and 94 % at the end, so the start only
hides the settling from the period rule. With the present start the periods matched from the
seventh period at ff_hot (2.96 us), which the 4.2 us of settling holds.

The clean-clone `.ci/run` of commit c8e8079, with the second round, ended SIGNOFF OPEN after 110
minutes on 8 cores and 750 CPU minutes (steady 570, step 52, noload 37, pulse_gen 34, wake_park
22, shutdown 14, block benches 15, wake 6). The host ran the same records faster than on the
day of c4e38ed's run (the tt 50 mA nominal record: 38 against 46 minutes), so about half of the
drop is the host. The nominal `steady` figures at 1, 10 and 50 mA that the README lists equal
those of c4e38ed's run; the mismatch samples kept their state counts (hs_ends_unarmed 3, 2, 2 and 1 in the same
ss_cold samples, and the same lost ff_hot 50 mA sample 3), and the worst mismatch error went from
3.03 % to 3.01 % (ff_hot, 50 mA, sample 2, now over two periods).

In that run the `step` recovery came out 0 us at tt, 1.08 us at ss_cold and 1.50 us at ff_hot,
against 2.05 us at ff_hot with the 5 us record. The figure reads the final level as the mean of
the last two periods, and 3.5 us after the step the tt period mean still rose by about 1 mV a
period (1.1842 V in the second period after the step, 1.1958 V in the twelfth, against 1.2005 V
in the tt 100 mA `steady` record), so the low point lay 11.8 mV under that "final" level and
inside the 12 mV band, and no recovery was seen. The `step` record ends 5 us after the step
again; there the final level is read later, though still before Vout has fully settled.

## Not done

`steady` keeps its fixed record lengths. Ending each record at the pulse that completes its
measured periods, which saved 24 % on the tt 100 mA record (1,916 s against 2,520 s), needs
`stop` and `resume` inside the run, and both versions tried disturbed the logic
(steady-record-resume.md). The 50 mA records need their seven periods of settling (eight at
ss_cold 50 mA sample 1), and the 10 mA records already end within a period of what they need.
The nominal records alone (20 periods at 10, 50 and 100 mA at each corner) and the other
converter benches take about 460 of the 750 CPU minutes (the 27 mismatch samples 245), and three quarters of every time
point is the sequencer's, so CI's 90 minutes needs a faster host or fewer sequencer
transistors: mapping the same logic with kit-cell transistor counts as areas gave 802 to 814
transistors against 836 (Yosys and ABC, five scripts tried outside the build), too little to pursue
before the whole specification is built.
