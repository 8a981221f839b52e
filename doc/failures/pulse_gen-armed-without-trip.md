# pulse_gen: the low side armed without a charge trip

## Symptom

In diagnostic reruns of the `steady` deck (design-review.md, L2) the pulse generator set ARMED, and
so the low side, in the time step in which REQ rose, before HS had set. With chgtol=1e-15 the same
happened with REQ still low at ss_cold and 1 mA, and the coil reached -10.14 mA.

## Cause

The cycle state was an HS latch and an IDLE/ARMED pair of NOR gates, with ARMED = NOR(R_ARM,
IDLE_I), IDLE_I = NOR(HS_I, ARMED) and LS = NOR(IDLE_I, HS_I). IDLE_I falls as soon as HS_I starts
to rise, so ARMED recorded that a pulse had begun, not that its charge had been delivered. HS was
reset directly by TRIP, by DRV_EN low and by REQ falling with SOFT high, and every one of these left
ARMED high, so the low side followed any end of HS. A runt on REQ with SOFT high, or a partial or
numerical set of HS_I, gave a short HS followed by a low side that ran until the blanking ended and
ZC was read, with almost no current in the coil.

The extended pulse_gen bench, run against the previous schematic, shows it at every corner. Each
runt from IDLE with SOFT high gave one low-side pulse without a trip, 14.2 ns long at tt and 20.2 ns
at ss_cold (the blanking), which took the coil to -5.3 to -8.8 mA at tt and -7.8 to -11.7 mA at
ss_cold. Each dip of REQ during HS with SOFT high did the same, and so did a runt in LS with SOFT
high, where the short HS of the hand-over fell back to LS.

## Fix

Only the charge trip arms the low side. ARMED is now a latch of its own (ARMED, ARMED_B), and HS
ends on the trip only through ARMED:

| Signal | Set or true when | Reset when |
|---|---|---|
| HS_I | REQ and DRV_EN high, and either IDLE, or LS after the blanking with VL low and TRIP low | ARMED and TRIP high, or DRV_EN low, or REQ low with SOFT high and ARMED low |
| ARMED | TRIP high while HS_I is high | ZC high after the blanking, or DRV_EN low, or HS_I high with TRIP low |
| LS_I | ARMED high, HS_I low and DRV_EN high | |
| IDLE_I | HS_I and ARMED low | |

The trip's set of ARMED and the clear of ARMED by HS both look at TRIP, one at TRIP high and one at
TRIP low, so they never act at once. In CCM the hand-over sets HS while ARMED is still high, and HS
then clears ARMED, so IDLE stays low through the hand-over. REQ falling with SOFT high ends HS only
once ARMED is clear, so a hand-over HS cut short goes to IDLE and not back to LS. LS is gated by
DRV_EN, so the race between the two resets cannot pulse it when DRV_EN falls. The sense path, the
timing capacitor, the blanking and the output buffers are unchanged, and so are the ports and the
net names TRIP, HS_I and ARMED.

## What was run

The pulse_gen bench keeps its first, clean pulse (qp_nc and the other figures come from it) and then
runs 29 cases, one every 1.5 us, with REQ driven through 1 kohm with 0.3 ns edges. The times of LS,
of the end of LS and of the end of the blanking are taken from the clean pulse, so the edges land in
the same phase at every corner. The cases are runts of 1, 2 and 5 ns from IDLE with SOFT low and
high, a second request, dips and runts during HS, runts in the blanking, REQ rising in the blanking
and held past it, runts in LS with SOFT low and high, REQ rising 2 ns before, at and 2 ns after the
end of LS, runts across the end of LS with SOFT high, REQ falling during HS with SOFT high, a whole
pulse with SOFT high, and DRV_EN low during HS and during LS. `ls_unarmed` counts the LS rises that
were not preceded, since the last HS rise, by a TRIP rise while HS was high. The log lists the HS,
trip, LS and IDLE counts of every case, and `cases_unexpected` counts the cases whose counts differ
from the intended ones.

Results from the schematic, `signoff sim signoff/ourpulsebuck.toml pulse_gen --corner C`
(chgtol=1e-16 is in the project's options), and for the previous logic a diagnostic run of the same
deck with the netlist of the committed schematic:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| qp_nc | 20.18 nC | 21.53 nC | 18.62 nC |
| ton_ns | 392.8 | 489.9 | 329.4 |
| blank_ns | 13.9 | 19.7 | 10.7 |
| HS pulses, trips, LS pulses in the cases | 45, 30, 30 | 45, 30, 30 | 45, 30, 30 |
| ls_unarmed | 0 | 0 | 0 |
| cases_unexpected | 0 | 0 | 2 |
| il_min_ma | -1.59 | -1.91 | -1.44 |
| ls_unarmed, previous logic | 14 | 14 | 14 |
| il_min_ma, previous logic | -9.58 | -12.45 | -6.65 |

Every runt reached the latches and set HS, at every corner (one HS pulse in each runt case). The
path from the trip to the end of HS now runs through ARMED, which adds 0.05 to 0.12 nC against the
previous logic on the same deck (20.13, 21.41 and 18.56 nC).

## Time step

TRIP is high for about 1 ns, because C_T is emptied as soon as HS falls. With a 1 ns step ceiling in
a first try of the bench, whole trips fell between time points (3 of 29 were seen), and once, at tt
in the ls_runt1 case (20.254 us), the HS latch went from set to reset within one 0.45 ns step while
its set and reset inputs were low at both ends of the step, so that pulse ended in IDLE. That run
had chgtol=1e-16. The case record therefore uses a 0.2 ns ceiling, and a converter bench that counts
trips from v(xdut.xpulse.trip) with a 20 ns ceiling can miss them in the same way.

## Status

Fixed for the cycle logic. Two findings stay open. At ff_hot, in 9 of the 30 low-side pulses of the
case record, ZC was still high when the 10.7 ns blanking ended, so LS ended after 11 ns with 103 to
147 mA in the coil (`ls_idle_end_max_ma`). The previous logic shows the same in 9 of its 44 low-side
pulses. A window of the ff_hot record rerun with every node saved (blank_runt1 case, 13.93 us) shows
the zero-cross comparator coming back from the dead time, in which SW sits at -0.65 V on the body
diode. Once GN is up and SW is at -38 mV, O1Z swings from -0.55 V up to 0.68 V and back, O2Z falls
with it, and ZC is above half the supply from 6.3 to 10.7 ns after LS rose and still at 0.94 V when
BLANK_DONE rises at 10.75 ns. This is the recovery of zcd-recovery-after-hs.md, met by a blanking
that is only just long enough at ff_hot. It is also why `cases_unexpected` is 2 at ff_hot
(blank_hold and ls_runt5 pass through IDLE once). At ss_cold the blanking is 19.7 ns against the 10
ns of the plan, which lowers the CCM duty ceiling there (design-review.md, R13).
