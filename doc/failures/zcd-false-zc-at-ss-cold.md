# zcd: false ZC at ss_cold ends the first LS at the blanking

In the pulse_gen bench at ss_cold (`signoff sim signoff/ourpulsebuck.toml pulse_gen --corner ss_cold`, schematic) the clean pulse ended its LS 22.4 ns after it began, exactly where the blanking ended, with 69 mA still in the coil and ZC high. The case timing of the record is taken from that pulse, so every hand-over case was placed wrongly and 11 cases ended in IDLE instead of a second pulse.

A rerun of the clean pulse with every node saved showed the sequence. LS rose at 589.5 ns and GN at 594 ns, but the replica gates rose only at 606 ns, because the 46 kohm and 200 fF delay after LS takes 16 ns with the resistor at its high corner at 0 C. MKZ released O1Z as RG rose, the gate charge kicked SZ up by 0.13 V, MZ turned off and O1Z rose to 1.0 V. At 69 mA the overdrive is only about 16 mV, so O1Z fell back slowly, ZC was high from 609 ns and the blanking ended at 612 ns.

The replica gates now follow GN itself (through a PMOS, see the note "zcd: GN at a kit gate"), so they rise about 1 ns after GN at every corner. MKZ is released by READY, 2.5 ns after RG, and VL is held high until then, so the kick of RG is over before either comparator is looked at. The VL chains were cut to units of W 3.5 so that they also settle within those 2.5 ns. After the change the clean pulse ended at 17.6 mA at tt and 14.3 mA at ss_cold, and pulse_gen_cases was 0 at tt, ss_cold and ff_hot (`signoff sim signoff/ourpulsebuck.toml pulse_gen --corner X`, schematic).
