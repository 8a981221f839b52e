# CI: the sign-off ran past its time

## Symptom

The clean-clone `.ci/run` of commit fc0680d took 128 minutes on this machine's 8 cores and 915
minutes of CPU by its run-time table (steady 608, step 101, pulse_gen 62, wake 60, noload 37,
wake_park 19, shutdown 12, block benches 17), against CI's 90 minutes, and the project's CI
stopped it at its 120. The same benches had taken 564 CPU minutes and 76 minutes in the
clean-clone run of commit 7c34d3d: the tt 1 mA `steady` record alone took 276 s of CPU there and
342 s on the later machine, so the host, not the circuit, had grown slower.

## Cause

Every converter record costs about 1,400 to 1,750 accepted time points a switching period,
nearly all of them in the logic of pulse_gen, zcd and the driver at each edge, where
`chgtol=1e-16` takes steps of 5 to 15 ps while a kit gate switches. Each point costs about three
Newton iterations, and three quarters of an iteration's device evaluation is the sequencer's
774 kit transistors, static while CLK is held low (a tt 100 mA record of 5 us: 1,329 s of CPU,
336 s with the sequencer replaced by resistors, a measurement only, both at 26,300 accepted and
11,900 rejected points). `bypass=1` was slower, and a higher Newton iteration limit (itl4=20)
changed nothing, since the rejected points are rejected by the truncation check, not by Newton.

The records were longer than their measurements need: a `steady` record ran to a fixed end
sized for the slowest corner's settling and longest period (the tt 100 mA record held 35 periods
for the 21 it measures), the `step` record held 10 us of 10 mA before the step and 8 us after
it, the pulse_gen case record ran at a 0.2 ns step ceiling, and each `wake` run held a core for
10 minutes before CI stopped it without figures.

## Fix

- `steady` stops at the high-side pulse after the one that completes its measured periods,
  with settling judged as the measurement judges it (steady-record-resume.md, second version).
  A tt 100 mA record took 1,916 s instead of 2,520 s, with a vout error of 0.025 % against
  0.061 % and a period spread of 0.39 % against 0.12 % over 20 periods.
- `step` steps at 8 us and ends 5 us after the step: at ss_cold the recovery took 1.22 us
  and the undershoot was 37.7 mV against 36.7 mV over the longer record.
- `noload` parks for 1 us instead of 2 and ends at 10 us.
- pulse_gen's case record runs at a 0.5 ns step ceiling; every case still ended as the cycle
  logic says at all three corners.
- A `wake` run stops after 1 minute, since it cannot end inside CI's budget
  (sequencer-wake-cpu.md); `make wake-records` runs the six to their end.
- `steady` is the first bench of the configuration.

Figures from `signoff sim` on the schematic, run beside up to ten other runs on 8 cores, so the
CPU figures carry that load.
