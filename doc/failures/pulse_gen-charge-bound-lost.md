# pulse_gen: the charge bound is lost now and then (bias core switched off after a false ZC)

## Symptom

In the signoff run of commit e499441 (clean clone, stopped after 7 of the converter runs), three
of seven `steady` runs went wrong after several microseconds of normal regulation:

- tt, 50 mA: the high-side pulses grew from about 500 ns to 612 ns and then to 1.52 us. The coil
  reached 290 mA and Vout 1.406 V, and the record ended at 1.347 V. The charge bound did not end
  the pulse.
- tt, 10 mA: after a normal pulse at 8.36 us no pulse came again, and Vout fell to 0.74 V by the
  end of the 69.5 us record.
- ss_cold, 10 mA: the same, after a normal pulse at 20.8 us.

In the run of commit af27230, whose circuits are the same, one mismatch sample at tt and 50 mA
stopped pulsing at 4.7 us in the same way. Earlier, in the runs of commit 7994b8c, two ff_hot
mismatch samples stopped for 4.5 us (ff_hot-mismatch-regulation.md).

## What is known

- The same decks run again outside signoff do not follow the signoff runs: their pulses differ
  by 18 to 180 ns within the first 9 us, also with signoff's own command line and an empty HOME.
  Reruns among themselves are identical, whatever nodes they save, and a second `signoff run`
  in another clean clone (commit 0aca044, same circuits and benches) repeated the first seven
  `steady` figures of e499441 to the last digit. So each way of running is repeatable; why a
  run under signoff differs from a rerun of its own deck is not known yet.
- The rerun of the tt, 10 mA deck of commit e499441 fails too, only later: 18 pulses of 386 to
  414 ns, then one of 870 ns at 50.0 us, no pulse for 12 us, and at 63.2 us one of 4.37 us that
  took Vout to 2.0 V. So the failure is in the circuit as simulated, not in one run.
- The sequencer was exact in every rerun (BIAS_EN 0.2505 us, CMP_EN 2.2505 us, DRV_EN 2.5006 us,
  SOFT low 2.938 us, PGOOD 6.820 us, state RUN), so a park is not the cause in those.
- A rerun of that deck to 52 us with the pulse generator's nodes saved shows the 870 ns pulse
  at 50.0 us. At the start of sensing in a normal pulse (46.78 us) the sense loop settles within
  8 ns: VC 0.72 V, NA 0.71 V, NBB 0.93 V, PK 0.91 V, and C_T charges from the start. In the
  long pulse NA and NBB jump to 1.5 V and PK falls to 0.2 V: the 4 uA sinks and the PK source
  carry almost nothing, so VC stays at 1.63 V, the sense-FET drain sits at VIN and C_T charges
  only after about 100 ns and slowly. All three mirrors hang off the pulse generator's IBIAS
  input, so its bias current was missing when the pulse began.
- A second rerun to 50.3 us with the bias nodes saved shows the chain. The pulse that starts
  at 46.78 us is normal until HS ends at 47.21 us with 95 mA in the coil. The low side then
  lasts only about 25 ns: ZC is high when the 10 ns blanking ends, so the state goes to IDLE
  with 87 mA still flowing, and the coil current runs on through the NMOS body diode with SW at
  -0.67 V. With the zero-cross comparator disabled in IDLE, its bias input IB_ZCD follows SW
  down to -0.30 V through the comparator's common-gate path. The bias block's output devices
  share one gate, NG, with its self-biased core, and within 10 ns NG falls from 0.64 V to 0 V:
  the core has dropped into its zero-current state, and the start-up device does not bring it
  back. From then on the comparator, the zero-cross comparator and the pulse generator run
  without bias (IB_PG at 1.1 V instead of 0.49 V, NA at 1.5 V at the next pulse), which is why
  the next pulse runs 870 ns and the converter later stops.
- So there are two faults: ZC is still high at the end of the blanking after a high-side pulse
  (the recovery of the zero-cross first stage is slower since its branch current and device
  count went up, see zcd-trip-on-dcm-slope.md), and the bias core can be switched off by a
  negative swing on one of its outputs.

## Cause found later

The chain above starts one step too late. A further rerun with the sequencer's nodes saved shows
that BIAS_EN fell to 0 V in the same time step in which the low side ended, with no clock edge
and no reset on any flip-flop: the sequencer's state became an unused code. The bias core
switched off because BIAS_EN fell, not because of IB_ZCD, and the short low side and the swing
of IB_ZCD below ground follow from the lost bias. The flip-flops changed state with no physical
cause, in the simulation (latch-state-flips.md). So the two faults named above are not faults of the
circuit; the first reading of the traces was wrong.

## Status

Open, as a simulation fault: see latch-state-flips.md. The rows that lost figures to these
stops stay in `signoff/pending`.
