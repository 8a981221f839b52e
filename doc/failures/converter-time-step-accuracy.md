# Converter benches: time-step tolerance and the period spread

## Symptom

In the clean-clone `.ci/run` of commit 1b8723b, periodic_switching missed its 10% at tt 10 mA
(28.9%), ss_cold 10 mA (26.1%) and ss_cold 50 mA (12.3%). An earlier tt 10 mA record had shown
high-side pulses of either 375 to 380 ns or 396 ns up to 37 us.

## What the records show now

Every figure below is from the schematic, simulated with `signoff sim` at
`klu chgtol=1e-16 method=gear trtol=3`, with the board that carries the p-substrate between AVSS
and PGND and the supply clamps. CPU is ngspice's analysis time from `rusage time`, on a machine
shared with other runs. The previous deck starts with the coil at 0 and switches the load on at
50 ns. The settled deck starts with the coil at the load current and takes the last periods
after the record has settled. The runs marked 7.26 us ended one expected period after settling
instead of 3 us, which leaves the trajectory unchanged and only ends it earlier.

| Run | Deck | Corner, load | period_var_pct | vout_error_pct | CPU | Time points |
|---|---|---|---|---|---|---|
| base_tt10 | previous | tt, 10 mA | 0.71 | 1.56 | 953 s | 43,948 |
| base_ss_cold_10m | previous | ss_cold, 10 mA | 9.75 | 1.33 | 902 s | 45,499 |
| base_ss_cold_50m | previous | ss_cold, 50 mA | 1.22 | 0.27 | 953 s | |
| p_tt_1m | settled | tt, 1 mA | 0.16 | 1.09 | 98 s | 6,813 |
| p_tt_10m | settled | tt, 10 mA | 0.88 | 1.55 | 1,002 s | 43,893 |
| p_ss_cold_10m | settled | ss_cold, 10 mA | 9.89 | 1.33 | 965 s | 44,847 |
| p_ff_hot_10m | settled | ff_hot, 10 mA | 2.19 | 1.69 | 719 s | 30,409 |
| p_ss_cold_50m | settled, 13.2 us | ss_cold, 50 mA | 11.6 | 0.28 | 868 s | 37,042 |
| p_tt_100m | settled, 7.26 us | tt, 100 mA | 0.62 | 0.33 | 876 s | 39,938 |
| p_ss_cold_100m | settled, 7.26 us | ss_cold, 100 mA | 2.03 | 1.39 | 993 s | 39,167 |
| p_ff_hot_100m | settled, 7.26 us | ff_hot, 100 mA | 2.87 | 1.10 | 824 s | 34,311 |
| p_ff_hot_50m | settled, 13.2 us | ff_hot, 50 mA | no value | | 760 s | 38,692 |
| q_ff_hot_50m | settled | ff_hot, 50 mA | 1.01 | 2.74 | 972 s | 45,156 |
| q_tt_50m | settled | tt, 50 mA | 1.07 | 1.48 | 1,019 s | 48,948 |

At ff_hot and 50 mA the pulses, which start with 50 mA already in the coil, grew from 232 to
341 ns over the first six periods, so a 13.2 us record left only 18 settled periods. The
committed deck therefore allows 3 us of settling at every load, as the previous one did, and
its records are as long as before (66 us at 10 mA, 15.6 us at 50 mA, 9.93 us at 100 mA, 93 us at
1 mA).

The ss_cold figures of the settled deck were measured by the committed measurement script on
the records of those runs, because the script of the run itself failed them as unsettled.

At tt and 10 mA every pulse is 401.6 to 402.0 ns once the start has passed, with either deck. The
375 and 396 ns pulses of the earlier record did not come back, not even in a window rerun from 2
to 12 us with the board as it was before the substrate and clamps (run win_old_tt10, pulses of
400.7 to 401.7 ns). They are not explained.

At ss_cold every period is regular except after a pulse that ends about 8 ns early with no low
side after it. The previous deck shows one at 10 mA, and the settled deck two at 10 mA and two at
50 mA. Each is the HS latch of the pulse generator changing state inside one accepted time step,
read in a window rerun with every node saved (pulse_gen-hs-latch-flip.md). The short pulse
leaves less charge in the output, so the next request comes about 0.26 us early at 10 mA, and
that single period sets the spread.

## The jump depends on the step sequence

The previous ss_cold 10 mA deck was stopped at 31.5 us and resumed to 34.6 us twice: once with
`option trtol=1` set at the stop (run tight_ss10), once with no change (run ctrl_ss10). Up to
31.5 us every pulse fell on the same time as in base_ss_cold_10m. In both reruns the pulse at
31.807 us then lasted 496.0 ns, the low side followed and the period was 2.703 us, like its
neighbours. A resume alone changes the step sequence (steady-record-resume.md), and that was
enough to miss the jump, so these reruns show that the jump is numerical but not that trtol=1
prevents it. The 3.1 us at trtol=1 took 3,448 time points and 58 s, against 2,324 and 44 s after the plain
resume, 1.5 and 1.3 times as much. A whole record at trtol=1 was not run.

## Status

periodic_switching stays open at ss_cold 10 and 50 mA, and `hs_ends_unarmed` (limit 0) is open
there with it. Every other nominal record at 10, 50 and 100 mA kept its spread under 2.9% with
state_changes, ls_unarmed and hs_ends_unarmed at 0. The 1 mA records at ss_cold and ff_hot, the
100 mA records at the committed 9.93 us and every mismatch sample were not run with the settled
deck.
