# ourpulsebuck datasheet

ourpulsebuck is a synchronous buck converter macro for SKY130 that regulates 1.2 V from a 1.62 to
1.98 V supply at 0 to 100 mA. Its on-pulse ends when the charge sensed through one unit of the
power PMOS reaches about 20 nC, so each pulse delivers a bounded charge. Every figure on this page
comes from schematic simulation in ngspice 45 (KLU, chgtol=1e-16, gear integration, trtol=3);
nothing is drawn or extracted yet, and the model is not built yet. The converter figures come
from `.ci/run` of commit c8e8079 in a clean clone, whose converter benches start in regulation
with the sequencer preset in RUN, except the load step's recovery, which comes from the present
`step` deck (5 us after the step): 1.37 us at tt and 2.05 us at ff_hot in the clean-clone
`.ci/run` of commit d43a61a (its `step` records, read while the rest of that run went on; ff_hot
gave the same 2.05 us in the run of c4e38ed) and 1.22 us at ss_cold in a `signoff sim` of the
same deck. The block figures were read from the
run of c4e38ed, whose block decks and netlists c8e8079 keeps, and are given as the worst or the
range over the three corners, as the README lists them. Every nominal converter record kept its logic state.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply (VIN, AVDD) | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Output | 1.2 V, 0 to 100 mA |
| Coil | 2.2 uH, 0.1 ohm, off-chip |
| Output capacitor | 1 uF, 20 mohm ESR, off-chip |
| Reference | 0.6 V at VREF |
| Clock | 16 MHz at CLK |
| Package | VIN, PGND and SW at most 0.5 nH each (two bond wires), AVDD and AVSS 1 nH |
| PGOOD load | at most 1 pF; buffer PGOOD before a pad |

With single 1 nH bonds on VIN, PGND and SW the valley limit fails at tt and ff_hot, and the coil
current during wake-up exceeds 400 mA.

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Vout, mean over whole periods | 1 mA | 1.2089 V | 1.2072 V | 1.2108 V |
| Vout, mean over whole periods | 10 mA | 1.2145 V | 1.2119 V | 1.2162 V |
| Vout, mean over whole periods | 50 mA | 1.2136 V | 1.1998 V | 1.2287 V |
| Vout, mean over whole periods | 100 mA | 1.2005 V | 1.1932 V | 1.2100 V |
| Efficiency, supply pins to load | 50 mA | 94.98 % | 95.13 % | 93.96 % |
| Output ripple over 20 periods | 100 mA | 2.64 mVpp | 1.48 mVpp | 5.20 mVpp |
| Period spread over 20 periods | 10 mA | 0.61 % | 0.52 % | 1.04 % |
| Period spread over 20 periods | 50 mA | 0.51 % | 0.15 % | 7.50 % |
| Period spread over 20 periods | 100 mA | 0.26 % | 0.12 % | 1.17 % |
| Negative coil current | 1 mA | 2.17 mA | 2.76 mA | 1.34 mA |
| Load step 10 to 100 mA, undershoot | 100 ns edge | 27.6 mV | 37.7 mV | 25.5 mV |
| Load step, back within 1 % | | 1.37 us | 1.22 us | 2.05 us |
| Input current, EN high, no load | | 50.05 uA | | |
| Input current, EN low | 1.98 V | | | 0.646 uA |

Blank cells have no bench at that corner. Each Vout is measured 1.7 to 2.6 us after the start
of a record at 100 mA, and later at lighter loads, while the output still settles slowly from
the benches' start 5 mV from 1.2 V through the injection network (Rr Cr of 8 us): at ff_hot and
100 mA the period mean rose by 2.6 mV over the 20 measured periods, which is most of the
5.20 mVpp ripple figure there (the largest ripple within one period was 2.70 mV). The switching
frequency of the nominal records was not read out for this page.

| Block figure | Worst or range over the three corners |
|---|---|
| Pulse charge Q_P, one high-side pulse, nominal and mismatch samples | 19.86 to 21.19 nC |
| Comparator delay, 4.9 to 5.9 mV overdrive | 7.01 ns (ss_cold) |
| Zero-cross delay | 19.88 ns (ss_cold) |
| Dead time, GN off to GP on and GP off to GN on | 1.49 to 3.62 ns |
| Valley limit, SOFT low / high | 176.9 to 192.7 mA / 151.6 to 165.2 mA |
| Bias start-up, BIAS_EN to 90 % | 0.071 us (ss_cold) |

Wake-up from EN with a discharged output, from the six `wake` runs of `make wake-records` on the
schematic of commit 3b4c4e9 (doc/wake_records.md), before the sequencer's supply filter and the
last zcd changes; CI stops these runs after 1 minute, as they need 67 to 108 minutes each:

| Parameter | Condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Time to within 2 % of final | 10 mA | 19.18 us | 20.37 us | 19.45 us |
| Vout peak | 10 mA | 1.216 V | 1.207 V | 1.224 V |
| Coil peak | 10 mA | 229.6 mA | 205.2 mA | 288.7 mA |
| Vout when PGOOD rises, error | 10 mA | 5.18 % | 6.34 % | 3.18 % |
| Time to within 2 % of final | 100 mA | 15.81 us | 18.87 us (state lost) | 13.79 us |
| Coil peak | 100 mA | 229.7 mA | 205.2 mA (state lost) | 288.8 mA |

"state lost": two sequencer flip-flops changed without a clock in that run
(doc/failures/wake-state-change-ss-cold-100ma.md), so its figures do not describe the circuit.
Vout when PGOOD rises misses the 3 % that the project's row asks (doc/failures/wake-vout-at-pgood.md).

![steady state at 10 mA, tt](steady_10ma_tt.png)

![steady state at 50 mA, tt](steady_50ma_tt.png)

The plots are made by `doc/plots/steady_waveforms.py` (`make plots RUN=...`) from the `steady`
records of the stopped `signoff run` of commit af27230, before the present cycle logic and
simulator options, and are not redrawn from the present circuits yet.
