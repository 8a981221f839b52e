# pulse_gen: sense pair offset

The power PMOS drops only about 27 mV in a DCM pulse, so each millivolt between SD and SW_SENSE moves Q_P by about 3.7%. The first sense pair (XMA and XMB, single pfet_01v8 W 4 L 0.5) and its mirrors (W 1 L 2) had an input-referred offset of 5.6 mV sigma and -3.1 mV mean on 60 copies of the sense front end at one operating point with the kit's mismatch switched on (tt, schematic sizes, a deck of the kind that `make sense-offset` writes). That alone spreads Q_P by about 20% sigma against a window of 17 to 23 nC.

The kit's matching constants are 5.86 mV um for pfet_01v8 and 3.36 mV um for nfet_01v8 (one device), so a pair of W 4 L 0.5 has 5.9 mV sigma. The pair is now four fingers of W 8 L 4 a side (128 um2, 0.73 mV). The mirrors are fingers of W 2 L 16 (NMOS) and W 2 L 8 (PMOS), whose long length keeps their current mismatch small against the pair's weak-inversion gm. With MNA and MNB at W 1 L 8 the front end reached 0.96 to 1.02 mV, and at W 2 L 16 it reaches 0.72 to 0.73 mV sigma at tt, ss_cold and ff_hot (`make sense-offset`, 100 copies a corner, schematic).

The larger pair made the start of sensing slow (pulse_gen sense loop start transient).

With the new pair, `signoff sim signoff/ourpulsebuck.toml pulse_gen --corner X --samples 3` gave these figures (schematic). The 30-sample table at tt is in Pulse charge with mismatch (mean 20.27 nC, sigma 0.47 nC). The converter benches were not rerun with the new pair.

| Corner | pulse_charge (nC) | pulse_charge_mismatch, 3 samples (nC) | pulse_gen_cases | pulse_gen_ls_unarmed |
|---|---|---|---|---|
| tt | 20.30 | 19.42 to 20.82 | 0 | 0 |
| ss_cold | 20.45 | 19.61 to 20.98 | 0 | 0 |
| ff_hot | 20.20 | 19.34 to 20.71 | 0 | 0 |
