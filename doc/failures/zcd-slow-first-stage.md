# zcd: slow first stage

The first cut used W 10 um, L 2 um for the common-gate devices and for the second-stage inputs, to reach 1.4 mV of offset. Each gate then loaded its node with about 170 fF. The valley trip lagged by more than 100 ns and the comparator had not settled 230 ns after EN rose (zcd bench, tt, schematic).

The devices were cut to W 4 um, L 1 um, and the second stages to W 1 um, L 1 um at the same current density, so the centring at O1Z = VG still holds. The static ZC trip moved from 15 mA to 20 mA and the delay from about 40 ns to 18 ns.

The delay is still above the 10 ns aim. The first-stage output rests near the lower rail while the coil current is large and must climb about 0.5 V with a current that grows only with the SW ramp (0.16 mV/ns). Doubling the branch current did not help, because the drain capacitance grows with the device. A swing limit on O1Z, or a low-gain preamplifier ahead of the high-impedance node, is the next step.
