# zcd: floor on O1Z drew current through the whole LS

With MLZ drawing from the ready signal, the floor on O1Z took part in every LS from the moment the chains were ready. While the coil current is high, SZ sits 50 to 100 mV below ground, MZ conducts far more than the 12 uA of MP1 and MLZ supplied the rest. The zcd supply averaged 46 uA from 2230 to 2530 ns (300 mA falling to 125 mA) at ff_hot, against 29.6 uA during HS and the 40 uA budget (rerun of the zcd deck outside signoff with signoff's start-up file and the ff_hot header, schematic).

A resistor in the drain of MLZ capped the current, 40 uA at 190 kohm and 43 uA at 93 kohm, but the floor then sagged while the current was still high and zero_cross_delay rose to 19.99 and 19.94 ns at ss_cold, against the locked 20 ns.

MLZ now draws from O2V_B, which is high only once the VL comparator sees the coil under the valley. Above the valley MZ runs into triode against MP1 as before, and between the valley and the zero cross MZ's excess is small. The same record then averaged 33.2 uA at ff_hot and 28.4 uA at ss_cold, and the ZC delay was unchanged (19.90 ns at ss_cold, 13.62 ns at ff_hot).
