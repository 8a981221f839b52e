# zcd: zero-cross delay short of its 16 ns target

The project holds zero_cross_delay 20% inside the locked 20 ns, at 16 ns, as zero_cross_delay_margin (design review M8). With ZEN toggled each pulse, the replicas switched from LS, and ZC loaded with the a211o_1 input of pulse_gen and 10 fF of wire, the zcd bench gave 17.04 ns at tt, 18.75 ns at ss_cold and 15.67 ns at ff_hot (`signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic). The rest of the delay comes from O1Z climbing about 0.4 V on a current that grows with the SW slope, as in the note on the slow first stage. A swing limit on O1Z or a preamplifier ahead of it is still the next step, and the row stays on the open list.
