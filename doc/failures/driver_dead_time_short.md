# Driver dead time too short in the first cut

Seen: bench `driver`, tt, schematic. The first driver had only its two skewed sense inverters
(x from GN, yb from GP) in the non-overlap loops and gave dead_time_fall_ns = 0.19 (GP 90% up to
GN 10% up) and dead_time_rise_ns = 0.93, against 1 to 5 ns.

Cause: the GP sense threshold is near 70% of VIN and the GN path after it (inverter, NAND3, three
inverters) takes only about 0.5 ns, while GP still needs about 0.3 ns from 70% to 90%. So GN started
to rise almost as GP reached 90%.

Fix: a MOS capacitor on each sense node, charged by the weak device of its sense inverter (NMOS
cap 3 x 3.3 um on yb, discharged by an NMOS 0.42/1; PMOS cap 1.3 x 1.3 um on x, charged by an
hvt PMOS 0.42/1). Only the enabling edge is slowed. Result (schematic): dead_time_fall_ns
1.99 / 2.91 / 1.64 and dead_time_rise_ns 2.09 / 3.62 / 1.49 at tt / ss_cold / ff_hot.
