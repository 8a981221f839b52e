Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it at the worst corner. A second reading of the plan added case S1, the converter runs added S2 and S3, a review of the first converter added L1 to L10, a review of the corner runs added M1 to M17, and runs with other packages and PGOOD loads added M18. Each
finding below names the failing case, how much it matters, what the plan now does about it, and the
run that shows the fix. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 10 mA, DCM. A series R and C from SW into the resistive midpoint gives a square step, not
       a ramp. FB drops 20 to 60 mV during the low-side pulse, REQ returns after 30 ns and pulses run
       back to back.
     - blocks periodic switching, accuracy and ripple
     - Integrating injection: Rr from SW to X, Cr from X to FB, Cc of at least 20 pF from X to the
       midpoint. Nothing ties the midpoint to ground.
     - ``steady`` period_var_pct at 10, 50 and 100 mA; ``divider`` ramp_mv and return_pct
   * - R2
     - ss_cold, 100 mA. The off-time is 43 to 57 ns, the FB-to-SW path 38 ns, and the ramp smaller
       than the hysteresis, so REQ cannot fall between pulses and the coil ratchets.
     - blocks periodic switching and loop stability at ss_cold
     - Hysteresis 1 to 3 mV, comparator delay at most 10 ns at 5 mV overdrive, FB-to-SW at most
       15 ns, REQ ignored during HS and blanking.
     - ``steady`` at 100 mA, ss_cold; ``hyst_cmp`` delay_ns and hyst_mv
   * - R3
     - ff_hot, 50 mA, DCM. The comparator trips at the valley of the AC-coupled ramp, so Vout sits
       about 0.76 times the ramp height above the threshold, on top of the DCM ripple centre.
     - risks accuracy at every corner
     - Ramp at most 30 mV at tt DCM; the divider ratio centres the spread on 1.2 V. A slow integrator
       on the reference is the fallback after three attempts.
     - ``steady`` vout_error_pct at 1, 10, 50 and 100 mA, with mismatch at 1, 50 and 100 mA
   * - R4
     - ss_cold, 1 mA. ZC at +5 mA less offset and 20 ns of delay at 0.545 A/us reaches -14 mA.
     - risks negative current
     - ZC trips at +15 to +25 mA; at most 20 ns from the SW crossing to GN off.
     - ``steady`` il_neg_ma at 1 mA; ``zcd`` zc_trip_ma and zc_delay_ns
   * - R5
     - tt, 1 mA. SW rings with the coil at about 48 MHz and a Q near 4500 through the whole idle
       time, costing simulation points and coupling into FB.
     - costs CI time and margin on negative current
     - A damper switch of about 700 ohm from SW to FB, on in IDLE.
     - ``driver`` damper_ohm; CPU time of the ``steady`` runs
   * - R6
     - The 1 mA and 10 mA runs need tens of microseconds each under a 16 MHz clock, so the full set
       of runs can exceed the CI time.
     - risks the CI time
     - Steady runs start at regulation, 1 mA runs measure two periods, the sequencer gates its
       clock, the damper ends the ring, and the CPU time of one run is recorded.
     - CPU time in the README; whole CI time
   * - R7
     - ff_hot, EN low. Nodes of zcd and the pulse generator that lose their bias leak to mid-rail,
       and a minimum inverter there draws tens of microamperes.
     - blocks shutdown current
     - Every block clamps its biased logic nodes to a rail when disabled. The shutdown bench runs,
       parks, discharges Vout and only then measures.
     - ``shutdown`` iin_ua at ff_hot
   * - R8
     - ff_hot, EN low, clock running. Synchroniser, clock gate and buffer draw 1 to 2.4 uA from the
       clock, and the parked-off driver devices leak up to 2.5 uA.
     - blocks shutdown current
     - One clock gate, enabled by EN or by any unfinished step, clocks every flip-flop. Parked-off
       driver devices are high Vt.
     - ``shutdown`` iin_ua; ``driver`` park_leak_ua at ff_hot
   * - R9
     - ff_hot, 10 mA wake-up. REQ falling does not end HS, so a trip early in a pulse adds 25 nC and
       Vout reaches 1.25 V.
     - risks wake-up overshoot
     - While SOFT is high, REQ falling also ends HS.
     - ``wake`` vout_peak_v at ff_hot
   * - R10
     - ss_cold, 10 mA wake-up with soft valley and Q_P at their floors. The first trip comes 2.3 us
       before a 20 us time-out.
     - costs margin on wake-up time
     - Time-out at 512 cycles (32 us), soft valley 60 to 100 mA (raised to 110 to 180 mA by L10),
       comparator settling 4 cycles.
     - ``wake`` wake_time_us at ss_cold
   * - R11
     - ss_cold and ff_hot. The kit's PMOS gives about 1 ohm for 3500 um at ss_cold and leaks 5 to
       15 nA/um at L 0.15 um at ff_hot.
     - blocks shutdown current or efficiency
     - One unit measured at L 0.15 to 0.5 um first. PMOS L 0.35 um, 14 mm.
     - ``unit_switch``; ``shutdown`` and ``steady`` efficiency_pct
   * - R12
     - ss_cold. The input pair puts 0.3 to 0.5 pF on the midpoint and kicks back 10 to 30 mV through
       Cgd, more than the hysteresis.
     - blocks periodic switching at 100 mA
     - Cc of at least 20 pF holds the midpoint at high frequency, and VREF enters through an
       on-chip RC.
     - ``hyst_cmp`` with the divider as its source; ``steady`` at 100 mA
   * - R13
     - ss_cold, 100 mA. 30 ns of forced low-side time plus dead time cap the duty at 0.80 to 0.84,
       where 0.79 to 0.82 is needed.
     - risks accuracy, ripple and periodic switching at ss_cold
     - LS may hand over to HS after the 10 ns blanking; Q_P never below 17 nC at 1.62 V.
     - ``steady`` at 100 mA, ss_cold; ``pulse_gen`` qp_nc at ss_cold
   * - S1
     - No load, EN low for 2 us and high again. The output keeps its charge, so REQ is already low
       at DRV_EN and never falls; only the divider discharges 1 uF, and PGOOD waits milliseconds.
     - blocks PGOOD after a short sleep
     - From 4 cycles after DRV_EN the sequencer takes synchronised REQ being low as the first trip,
       for SOFT and PGOOD alike.
     - ``make test`` (restart DRV_EN to PGOOD, 69 cycles, on the RTL and the gate netlist)
   * - S2
     - ss_cold, 10 mA wake-up. After the first trip the loop holds the midpoint at REF, so Vout
       settles with Rth * Cc divided by the divider ratio (0.5), twice the midpoint time constant.
       With 125 kohm and 27 pF that is about 6 us, and Vout reached 2% of final at 25.8 us.
     - blocks wake_time at ss_cold
     - Divider strings of 150 kohm (Thevenin 75 kohm) with Cc 27 pF: midpoint constant 1.1 to
       1.8 us, settling constant about 3 us.
     - ``wake`` wake_time_us at 10 mA; ``divider`` mid_tau_us
   * - S3
     - Every converter bench. With 1 ns clock edges and ngspice's default tolerances the kit
       flip-flops raced through: BIAS_EN came a cycle early, CMP_EN after 12 cycles instead of 32,
       and a converter once parked by itself 2 us after PGOOD.
     - made every converter figure unreliable
     - Bench clock with 0.2 ns edges, cut off 1.6 us after PGOOD, from a source that ends after a
       set count. The tolerance study is in the failure note on sequencer miscounts; flip-flops
       that changed state without a clock are in the note on latch state flips.
     - a diagnostic ``steady`` run at tt, 10 mA, that also saved the sequencer outputs (not part of
       CI): BIAS_EN 0.2505 us, CMP_EN 2.2505 us, DRV_EN 2.5006 us, PGOOD 6.820 us
   * - L1
     - tt, 10 mA, ``steady``. In one accepted step of several nanoseconds at the end of a high-side
       pulse, twelve sequencer flip-flops changed state with the gated clock at 0 V and RST_N high,
       and BIAS_EN fell. ngspice held each charge against a chgtol of 1e-14 C, ten times the charge
       of a kit-cell node.
     - blocked every converter row
     - ``chgtol=1e-16`` and gear integration for every bench, and the synchroniser's D input held
       still in RUN. Two tt 100 mA runs still lost latch states; open.
     - ``state_changes`` of every converter bench, a row at every corner where it runs
   * - L2
     - tt and ss_cold, ``steady``. ARMED followed IDLE, so a partial HS set armed the low side before
       the charge trip, and the coil reached -10.14 mA at ss_cold and 1 mA.
     - blocked negative_current
     - Only the trip, while HS is set, sets ARMED, and ARMED ends HS. An HS ended by REQ or DRV_EN
       goes to IDLE.
     - ``pulse_gen`` ls_unarmed with REQ runts at every corner; ``ls_unarmed`` of every converter
       bench
   * - L3
     - With chgtol=1e-16 the clocked wake-up of each ``steady`` run took most of its 1,000 s.
     - blocked the CI time
     - ``steady`` and ``step`` start in RUN from a preset written by the synthesis step, with CLK
       held low.
     - CI time of each bench, printed by ``.ci/run``
   * - L4
     - The bench clock source stopped after a count, which could freeze a late wake-up in RAMP.
     - hid sequencer faults
     - ``wake`` opens the clock 1.6 us after PGOOD however late it comes; ``noload`` and
       ``shutdown`` run it to the end.
     - ``pgood_end`` of ``wake``, ``noload`` and ``shutdown``
   * - L5
     - The zero-cross comparator rests in its permissive states while it settles.
     - risks wake_peak_current
     - Not built yet (listed in ``signoff/pending``).
     - the zcd cases of the plan, not built yet
   * - L6
     - tt, 50 mA. A pulse began 17 ns after the previous one ended, and periods spread 18 to 172%.
     - blocks periodic_switching
     - Traced in window reruns at tt 10 and 50 mA with every node saved: the HS latch left its
       state in one accepted step of 0.76 to 1.77 ns with its set and reset inputs at 0 V, the
       solver fault of doc/failures/latch-state-flips.md, and was set again within 2 ns. The cycle
       logic is unchanged; the row stays in ``signoff/pending`` until the flips are removed.
     - ``steady`` period_var_pct at 10, 50 and 100 mA
   * - L7
     - il_neg_ma came from the two measured periods only.
     - weakened negative_current
     - The minimum over the whole record from the load switching on.
     - ``make test-measure``; ``steady`` il_neg_ma at 1 mA
   * - L8
     - The results table listed a row twice, and the failure notes blamed the wrong blocks.
     - misled a reader
     - One line a row from one named run; the notes rewritten to the mechanisms of L1 and L2.
     - README and ``doc/failures``
   * - L9
     - The sequencer as transistors had miscounted at clock edges, and no row read its outputs.
     - hid logic faults
     - ``wake``, ``noload`` and ``shutdown`` print each step length in clock cycles against the RTL.
     - the ``*_cycles`` rows of the project's own configuration
   * - L10
     - At 100 mA the soft valley level barely exceeds the load, so wake-up into full load takes about
       35 us.
     - risks a user's wake-up at full load, costs CI time
     - The soft valley tap moved from 20 to 36 replica units: 137 to 154 mA at the three corners
       (``zcd`` bench, schematic), above the full load and below the run level of 161 to 180 mA.
       The own row valley_soft now asks 110 to 180 mA. In the clean-clone ``.ci/run`` of commit
       f1f7f0c, with the wake runs allowed 90 minutes, wake-up at 100 mA took 19.0 us at ss_cold;
       the tt and ff_hot 100 mA records lost their state to latch flips, and the committed wake
       bench stops at 40 minutes, so the own row wake_time_full_load is open.
     - ``wake`` wake_time_us at 100 mA (wake_time_full_load)
   * - M1
     - ff_hot, 50 mA, ``steady`` at chgtol=1e-16, gear and trtol=7: in one accepted 0.98 ns step
       after steps of 2.36 and 4.10 ns the HS latch set with REQ low and eight sequencer
       flip-flops changed, so the converter stopped after three pulses. ngspice's truncation
       tolerance grows with each charge's own current, so such a jump passes at trtol=7.
     - every converter row at ff_hot; periodic_switching everywhere
     - Every bench runs with ``klu chgtol=1e-16 method=gear trtol=3``, tighter where a count shows
       a change. trtol=3 still let the sequencer jump at a charge trip in 3 to 4 of 36 light-load
       runs; its rails now pass through 500 ohm each with 10 pF across them, and none of 72 such
       runs lost its state (note "Steady records: the sequencer jumps in one time step"). One
       mismatch sample of the clean-clone run of commit 7c34d3d still did, at a slow REQ edge.
     - the ``*_state_changes`` and ``*_ls_unarmed`` rows in every converter run
   * - M2
     - The sequencer counted the 512-cycle SOFT time-out through the whole soft ramp, so a wake
       record held about 15 us of clocked converter and took 54 to 82 minutes.
     - wake rows at every corner; CI time
     - The clock gate's enable is the rule itself (open only where a flip-flop other than a
       synchroniser's first stage would change, or a first stage differs from its input), so the
       gate stays closed while the ramp waits for the first trip. The time-out is gone, BIAS_EN to
       CMP_EN takes 8 cycles, the trip to PGOOD stays 64.
     - ``make test-rtl`` and ``make test-gates``: every step length, the gate checked at every
       clock edge, no gated edge from DRV_EN + 4 to the trip, a REQ fall at 16 phases, EN low in
       every state; wake rows at every corner
   * - M3
     - ``noload`` and ``shutdown`` each ran a whole clocked wake-up for one current figure.
     - CI time
     - Both start from the RUN preset with the clock running. ``noload`` parks, wakes with the
       output charged and measures after PGOOD; ``shutdown`` parks from RUN at 10 mA.
     - the noload and shutdown step-length rows and currents
   * - M4
     - A later machine may have 2 cores while CI keeps 120 minutes.
     - every landing
     - Runs as short as their figures allow, the clock only where it counts, and ``.ci/run``
       prints each bench's CPU, its longest run, stopped runs and the sum. A 2-core machine could
       not finish this CI in 120 minutes, which stays a known risk.
     - the run times printed by ``.ci/run``
   * - M5
     - One pulse_gen case at tt: Q_P moved 3.7% for each mV in series with the sense pair, and the
       single W 4 L 0.5 pair with W 1 L 2 mirrors gives Q_P a sigma of 16 to 27%.
     - vout_accuracy, efficiency with mismatch, wake peak, the model's Q_P
     - Pair and mirrors sized for at most 1 mV sigma; pulse_charge judged with mismatch samples.
     - ``pulse_gen`` pulse_charge_mismatch (3 samples at each corner); ``make pulse-charge-mc``
   * - M6
     - SW at -0.49 V on the body diode puts 2.47 V across the gate oxide of the zcd replicas and
       the damper.
     - reliability and upset
     - Replicas conduct only while LS is on, from just after GN rises, and their gates stop near
       0.94 AVDD. The two units that touch SW park their gates near 0.6 V. The damper reaches SW
       through a 310 ohm resistor and a cascode, and its switch gate through 37 kohm. EN_B moves
       in about 10 ns, RGE is pulled down by LS itself, and SV and SZ are held at AVSS from the
       end of LS. The row is met at tt and ss_cold; at ff_hot the ready switches on the second
       stage and the edges of the kit gates still push nodes up to 88 mV past the rails, so it is
       open there.
     - ``zcd`` device_v_max (zcd_device_voltage, at most 1.98 V)
   * - M7
     - The kit's cell netlists carry no junction areas and the logic nets no wire load.
     - every converter row
     - The cells in use are extracted from the kit's own layouts by Magic at build time, and each
       logic net gets a wire load by fan-out.
     - the state counts and wake rows on the extracted cells
   * - M8
     - comparator_delay 9.5 ns and zero_cross_delay 19.1 ns against 10 and 20 ns, measured with
       light loads, a resistor bias and ZEN held high.
     - comparator_delay, zero_cross_delay
     - Real fan-out and wire on REQ, ZC and VL, bias from the bias cell, ZEN toggled each pulse,
       20% margin on both delays. The zero-cross margin is reached at ff_hot only, so that row
       is open.
     - ``hyst_cmp`` comparator_delay_margin; ``zcd`` zero_cross_delay_margin
   * - M9
     - L5 still open in the landed zcd: the mirror switched on ZEN and VL rested low.
     - negative_current, wake_peak_current
     - ZC rests low and VL high while disabled or settling; the mirror turns on with CMP_EN.
     - ``zcd`` zcd_settling_zc and zcd_settling_vl at every corner
   * - M10
     - The sense-FET sat inside pulse_gen, away from the array, with references through array
       metal.
     - hidden Q_P error; LVS of pulse_gen
     - The sense-FET is one more finger of power_pmos with its own SD port and Kelvin taps of VIN
       and SW. Until the array is drawn the taps are tied at the array, so no bench can catch a
       mis-wired tap.
     - pulse_charge rows
   * - M11
     - EN falling while the gate is closed in the wait left the state flip-flop at D=PARK, Q=RAMP,
       so the converter could switch with EN low; RUN held the count at 64 with D=0.
     - EN low parks both switches; shutdown_current
     - The enable is formed from the rule, RUN holds a cleared count and REQ's masked
       synchroniser settles before the gate closes.
     - the gate check at every clock edge in ``make test-rtl`` and ``make test-gates``;
       ``wake_park`` at tt
   * - M12
     - 240 CPU minutes for about 50 converter runs leaves under five minutes a run at trtol=3.
     - the CI budget
     - CI aimed at 90 minutes on 8 cores with the sum printed (not met: 110 minutes and 750 CPU
       minutes in the clean-clone run of commit c8e8079, doc/failures/ci-run-time.md); the cost of one tt ``wake`` and one
       tt ``steady`` run measured after each lever (sequencer, clock source, board ring). The
       ``wake`` runs still need about 45 minutes each, so CI stops them after 1 minute and
       ``make wake-records`` runs them to their end into doc/wake_records.md.
     - the run times printed by ``.ci/run``
   * - M13
     - With a 16-cycle trip-to-PGOOD count PGOOD would rise with Vout at 1.065 to 1.139 V.
     - PGOOD is not "high when regulating"
     - PGOOD stays 64 cycles after the trip, and ``wake`` prints Vout when PGOOD rises.
     - wake_vout_pgood at every corner
   * - M14
     - In a CCM hand-over SW sits at -0.6 to -0.85 V, pulls SZ and O1Z below ground, and puts
       about 2.5 V from gate to drain on XM2Z each cycle.
     - device stress on every CCM cycle
     - Besides gating the replicas from LS, O1Z and O1V have floors from VG, MKZ and MKV hold
       them as soon as LS falls, and O2Z and O2V are held high until the chains are ready.
     - ``zcd`` device_v_max through a CCM hand-over and a body-diode decay
   * - M15
     - The bias row allowed a 2 us start while the step before CMP_EN is now 0.5 us, and a
       comparator without bias holds REQ low, which counts as the first trip.
     - false PGOOD
     - The bias start is held to 0.25 us at every corner, and the soft valley stays 110 to 180 mA.
     - bias_start_sequencer; valley_soft
   * - M16
     - At the options of M1 the ff_hot 50 mA record regulated at +2.61%, and every nominal record
       lay above 1.2 V.
     - vout_accuracy at ff_hot with mismatch
     - A 1.2 um trim segment on the bottom string (+0.71%) lowers Vout by 0.36%, the centre of
       the nominal spread of +2.78% (ff_hot, 50 mA) to -2.07% (ss_cold, 100 mA) in the
       clean-clone run of commit 1b8723b. The spread itself, 4.85%, leaves about 1% on each side
       for offset and Q_P mismatch, which is not enough for vout_accuracy.
     - ``steady`` vout_error_pct, nominal and mismatch
   * - M17
     - The bench-time report counted a run stopped at its time-out only to its last file.
     - hid the cost that M4 and M12 are about
     - A deck logs its analysis CPU with rusage; a run without it, or as long as its time-out,
       counts for the bench's whole minutes.
     - ``make test-measure``; the run times printed by ``.ci/run``
   * - M18
     - Neither package nor PGOOD load was named; 1 nH bonds on VIN, PGND and SW break the valley
       limit; a pad breaks PGOOD at ss_cold.
     - wake_peak_current; PGOOD
     - Datasheet: 0.5 nH bonds, PGOOD load at most 1 pF.
     - the benches' board
