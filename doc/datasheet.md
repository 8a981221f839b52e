# ourpulsebuck datasheet

ourpulsebuck is a synchronous buck converter macro for SKY130 that regulates 1.2 V from a 1.62 to
1.98 V supply at 0 to 100 mA. Its on-pulse ends when the charge sensed through one unit of the
power PMOS reaches about 20 nC, so each pulse delivers a bounded charge. Every figure on this page
comes from schematic simulation in ngspice 45 (`signoff run` on commit 7994b8c and `signoff sim`
of the block benches); nothing is drawn or extracted yet, and the model is not built yet.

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

## Characteristics

| Parameter | Condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Vout error | 10 mA | 1.73 % | 1.44 % | 1.62 % |
| Vout error | 50 mA | 1.40 % | 0.18 % | 2.45 % |
| Efficiency | 50 mA | 88.8 % | 89.2 % | 89.4 % |
| Switching frequency | 10 mA (DCM) | 392 kHz | 400 kHz | 401 kHz |
| Switching frequency | 50 mA | 2.06 MHz | 2.01 MHz | 1.98 MHz |
| Output ripple | 50 mA | 13.2 mVpp | 23.0 mVpp | 12.7 mVpp |
| Pulse charge Q_P | one high-side pulse | 20.1 nC | 21.4 nC | 18.6 nC |
| Power PMOS resistance | 14 mm, L 0.35 um | 0.54 ohm | 0.70 ohm | 0.47 ohm |
| Power NMOS resistance | 2.8 mm, L 0.15 um | 0.33 ohm | 0.36 ohm | 0.36 ohm |
| Dead time, GN off to GP on | | 2.09 ns | 3.62 ns | 1.49 ns |
| Comparator delay | 5 mV overdrive | 8.9 ns | 9.9 ns | 5.9 ns |
| Comparator hysteresis | | 2.10 mV | 2.00 mV | 2.48 mV |
| Bias start-up | BIAS_EN to 90 % | 0.045 us | 0.070 us | 0.033 us |

Pulses are not yet single and periodic at every load: near 50 mA a second pulse often follows
the first after the 10 ns blanking, and at 10 mA it happened once in 27 periods at tt. The
zero-cross comparator trips at 8 to 11 mA on the DCM slope instead of 15 to 25 mA. At ff_hot two
mismatch samples lose regulation at 50 and 100 mA (see `doc/failures/ff_hot-mismatch-regulation.md`).
All three are listed in `signoff/pending`.

![steady state at 10 mA, tt](steady_10ma_tt.png)

![steady state at 50 mA, tt](steady_50ma_tt.png)

The plots are made by `doc/plots/steady_waveforms.py` from the `steady` records of the run named
above.
