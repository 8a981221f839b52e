# ourpulsebuck datasheet

ourpulsebuck is a synchronous buck converter macro for SKY130 that regulates 1.2 V from a 1.62 to
1.98 V supply at 0 to 100 mA. Its on-pulse ends when the charge sensed through one unit of the
power PMOS reaches about 20 nC, so each pulse delivers a bounded charge. Every figure on this page
comes from schematic simulation in ngspice 45 (KLU, chgtol=1e-16, gear integration); nothing is
drawn or extracted yet, and the model is not built yet. The figures come from `.ci/run` of commit
f1f7f0c in a clean clone, whose converter benches start in regulation with the sequencer preset
in RUN. "state lost" marks a record in which kit latches changed state inside one time step
(doc/failures/latch-state-flips.md); such a figure does not describe the circuit.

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
| Vout | 1 mA | 1.212 V | 1.212 V | no value (run past 40 min) |
| Vout | 10 mA | 1.218 V | 1.216 V | 1.212 V (state lost) |
| Vout | 50 mA | 1.218 V | 1.212 V | no value (state lost) |
| Vout | 100 mA | 1.204 V | 1.197 V | no value (state lost) |
| Efficiency (estimate, see below) | 50 mA | 94.0 % | 88.8 % | no value |
| Switching frequency (estimate, see below) | 50 mA | 1.94 MHz | 2.07 MHz | no value |
| Output ripple | 100 mA | 6.5 mVpp | 6.4 mVpp | no value |
| Period spread over 20 periods (estimate) | 50 mA | 4.4 % | 18.2 % | no value |
| Negative coil current | 1 mA | 1.19 mA | 1.81 mA | no value (run past 40 min) |
| Load step 10 to 100 mA, undershoot | 100 ns edge | 27.1 mV | 36.2 mV | 23.0 mV (state lost) |
| Load step, back within 1 % | | 1.81 us | 1.50 us | 4.52 us (state lost) |
| Input current, EN high, no load | | 48.7 uA | | |
| Input current, EN low | 1.98 V | | | 0.40 uA |
| Pulse charge Q_P | one high-side pulse | 20.2 nC | 21.5 nC | 18.6 nC |
| Power PMOS resistance | 14 mm, L 0.35 um | 0.54 ohm | 0.70 ohm | 0.47 ohm |
| Power NMOS resistance | 2.8 mm, L 0.15 um | 0.33 ohm | 0.36 ohm | 0.36 ohm |
| Comparator delay | 5 mV overdrive | | 9.5 ns | |
| Comparator hysteresis | | | 2.00 mV | 2.49 mV |
| ZC trip on the DCM slope | 0.545 mA/ns | | 19.5 mA | 24.2 mA |
| Valley limit, SOFT high / low | | 149 / 174 mA | 137 / 161 mA | 154 / 180 mA |
| Bias start-up | BIAS_EN to 90 % | | 0.071 us | 0.033 us |

Blank cells were not read out for this page; the run printed them. The efficiency moves by about 6 points between trapezoidal and
gear integration (doc/failures/converter-integration-method.md), so it is an estimate. The
switching frequency and period spread carry the numerical error of the benches' trtol=7 (tt
reruns at trtol=1: 1.80 MHz and 2.0 % at 50 mA; doc/failures/converter-time-step-accuracy.md).

Wake-up from EN with a discharged output (`wake`, runs allowed 90 minutes in the same `.ci/run`):

| Parameter | Condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Time to within 2 % of final | 10 mA | 20.4 us | 21.3 us | 20.1 us (state lost) |
| Vout peak | 10 mA | 1.218 V | 1.211 V | 1.222 V (state lost) |
| Coil peak | 10 mA | 246 mA | 213 mA | 346 mA (state lost) |
| Time to within 2 % of final | 100 mA | no value (state lost) | 19.0 us | no value |

![steady state at 10 mA, tt](steady_10ma_tt.png)

![steady state at 50 mA, tt](steady_50ma_tt.png)

The plots are made by `doc/plots/steady_waveforms.py` (`make plots RUN=...`) from the `steady`
records of the stopped `signoff run` of commit af27230, before the present cycle logic and
simulator options, and are not redrawn from the present circuits yet.
