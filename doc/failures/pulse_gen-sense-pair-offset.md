# pulse_gen: sense pair offset

The power PMOS drops only about 27 mV in a DCM pulse, so each millivolt between SD and SW_SENSE moves Q_P by about 3.7%. The first sense pair (XMA and XMB, single pfet_01v8 W 4 L 0.5) and its mirrors (W 1 L 2) had an input-referred offset of 5.6 mV sigma and -3.1 mV mean on 60 copies of the sense front end at one operating point with the kit's mismatch switched on (tt, schematic sizes, a deck of the kind that `make sense-offset` writes). That alone spreads Q_P by about 20% sigma against a window of 17 to 23 nC.

The kit's matching constants are 5.86 mV um for pfet_01v8 and 3.36 mV um for nfet_01v8 (one device), so a pair of W 4 L 0.5 has 5.9 mV sigma. The pair is now four fingers of W 8 L 4 a side (128 um2, 0.73 mV). The mirrors are fingers of W 2 L 16 (NMOS) and W 2 L 8 (PMOS), whose long length keeps their current mismatch small against the pair's weak-inversion gm. With MNA and MNB at W 1 L 8 the front end reached 0.96 to 1.02 mV, and at W 2 L 16 it reaches 0.72 to 0.73 mV sigma at tt, ss_cold and ff_hot (`make sense-offset`, 100 copies a corner, schematic).

The larger pair made the start of sensing slow (pulse_gen sense loop start transient).
