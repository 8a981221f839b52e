# zcd: zero-cross delay short of its 16 ns target

The project holds zero_cross_delay 20% inside the locked 20 ns, at 16 ns, as zero_cross_delay_margin (design review M8). The delay runs from SW crossing the static ZC threshold, measured on the slow ramp of the same record, to ZC, with ZC loaded by the a211o_1 input of pulse_gen and 10 fF of wire.

Nearly all of it is the first stage. Once the coil is under the valley, MZ still pulls O1Z down to the limit that MLZ sets from VG. After SW crosses the threshold, the current that lifts O1Z grows only with the SW slope (0.2 mV/ns at ss_cold), so O1Z rises on a parabola until it reaches the trip of M2Z, and then O2Z and the nor2 take about 3 ns more. At ss_cold O1Z starts from about 0.15 V and M2Z trips near 0.63 V, at ff_hot from about 0.3 V to 0.45 V, which is why ss_cold is the slow corner.

Each attempt below was a rerun of the zcd deck outside signoff with signoff's start-up file and corner header, schematic.

| Attempt | Change | Result |
|---|---|---|
| 1 | MLZ, lvt W 0.5 from VG, as a floor on O1Z | 18.0 ns tt, 20.0 ns ss_cold |
| 2 | M2Z lvt W 4 L 0.25, MLZ W 4 drawing from READY | 16.8 ns tt, 19.8 ns ss_cold |
| 3 | floor from a copy of M2Z and MLZ stacked as diodes | ZC rose at 60 mA at ff_hot and never on the slope at ss_cold. MLZ's drain sits at 1.9 V and its copy's at 0.4 V, so drain-induced barrier lowering lifted the floor onto the trip, and the floor current pulled READY down to 0.2 V |
| 4 | ZC branch 18 uA, VG2 50 mV above VG | 20.1 ns ss_cold, static trip down to 23 mA |
| 5 | ZC branch 24 uA, VL branch 6 uA, M2Z lvt W 2 L 0.15 | 20.5 ns ss_cold, ZC on the slope at 6.4 mA, because the short lvt device trips at 0.65 V at ss_cold |
| 6 | MLZ standard Vt from VG + 0.26 V | 17.5 ns ss_cold, 8.7 ns ff_hot, but ZC on the slope at 29.9 mA at ff_hot, outside 15 to 25 mA |
| 7 | as 6, with M2Z standard Vt | 18.0 ns ss_cold, and MP0 left saturation, so the run valley fell to 114 mA |
| 8 | 190 or 93 kohm in the drain of MLZ, to cap its current in LS | 19.99 and 19.94 ns ss_cold (see the note on the floor current in LS) |

The kept circuit is attempt 2 with M2Z at W 2 L 0.25, MLZ drawing from O2V_B, the ZC chain at 4 units of W 4.7 and the replica gates at about 0.94 AVDD (zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic):

| Corner | zc_delay_ns | zc_trip_ma | zc_static_ma |
|---|---|---|---|
| tt | 17.86 | 19.25 | 29.00 |
| ss_cold | 19.89 | 15.98 | 26.83 |
| ff_hot | 13.61 | 23.45 | 30.88 |

The locked 20 ns is met at every corner, by 0.11 ns at ss_cold, and the 16 ns target only at ff_hot. The floor on O1Z and the trip of M2Z move apart by 0.2 V between ff_hot and ss_cold, so a floor close enough to the trip at ss_cold crosses it at ff_hot, and ZC on the slope already spans 16 to 23.5 mA of the 10 mA window. A preamplifier with a resistive load ahead of the high-impedance node, or a floor that tracks M2Z without the drain-voltage error of attempt 3, is still the next step. The row stays on the open list.
