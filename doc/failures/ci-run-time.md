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

The clean-clone `.ci/run` of commit c4e38ed, with these cuts, ended SIGNOFF OPEN after 152
minutes on 8 cores and 1,077 CPU minutes (steady 835, step 79, pulse_gen 55, noload 42,
wake_park 25, shutdown 15, block benches 21, wake 6). Its `steady` records were those of the
run of commit 7c34d3d (same figures), which took 356 CPU minutes there, so the host was again
slower, by more than the cuts saved. After it the 100 mA `steady` records allow 1.5 us of
settling instead of 3 us (every 100 mA record of that run settled within three periods), which
saves about a third of each 100 mA mismatch record; that change was not run through the whole
`.ci/run`.

## Not done

`steady` keeps its fixed record lengths elsewhere. Ending each record at the pulse that
completes its measured periods, which saved 24 % on the tt 100 mA record (1,916 s against
2,520 s), needs `stop` and `resume` inside the run, and both versions tried disturbed the logic
(steady-record-resume.md). The 50 mA records need their seven periods of settling (eight at
ss_cold 50 mA sample 1), and the 10 mA records already end within a period of what they need.
With `steady` at 600 to 840 CPU minutes, CI's 90 minutes is met only on a host as fast as that
of commit 7c34d3d's run.
