# ourpulsebuck datasheet

ourpulsebuck is a synchronous buck converter macro for SKY130 that regulates 1.2 V from a 1.62 to
1.98 V supply at 0 to 100 mA. Its on-pulse ends when the charge sensed through one unit of the
power PMOS reaches about 20 nC, so each pulse delivers a bounded charge. Every figure on this page
comes from schematic simulation in ngspice 45; nothing is drawn or extracted yet, and the model is
not built yet. The converter figures come from the `steady` runs that finished in the stopped
`signoff run` of commit e499441 (clean clone), and the block figures from `signoff sim` of the
block benches on the same schematics.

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
| Vout error | 50 mA | 1.41 % | 0.59 % | 2.68 % |
| Efficiency | 50 mA | 90.8 % | 88.4 % | 89.8 % |
| Switching frequency | 50 mA | 1.78 MHz | 1.96 MHz | 1.98 MHz |
| Output ripple | 50 mA | 32.6 mVpp (see below) | 11.4 mVpp | 25.5 mVpp |
| Vout error | 1 mA, mismatch samples 1 and 2 | 0.54 %, 0.27 % | not run | not run |
| Pulse charge Q_P | one high-side pulse | 20.1 nC | 21.4 nC | 18.6 nC |
| Power PMOS resistance | 14 mm, L 0.35 um | 0.54 ohm | 0.70 ohm | 0.47 ohm |
| Power NMOS resistance | 2.8 mm, L 0.15 um | 0.33 ohm | 0.36 ohm | 0.36 ohm |
| Dead time, GN off to GP on | | 2.09 ns | 3.62 ns | 1.49 ns |
| Comparator delay | 5 mV overdrive | 7.9 ns | 9.9 ns | 5.9 ns |
| Comparator hysteresis | | 2.10 mV | 2.00 mV | 2.48 mV |
| ZC trip on the DCM slope | 0.545 mA/ns | 22.5 mA | 19.5 mA | 24.2 mA |
| Valley limit, SOFT high / low | | 78.2 / 174 mA | 71.4 / 161 mA | 81.5 / 180 mA |
| Midpoint time constant | divider | 1.43 us | 1.76 us | 1.14 us |
| Bias start-up | BIAS_EN to 90 % | 0.045 us | 0.070 us | 0.033 us |

The 10 mA runs of that signoff run at tt and ss_cold gave no figures: the converter stopped
pulsing after several microseconds. At tt and 50 mA the last two pulses outran the charge bound
(1.5 us, 290 mA), which set the ripple and period figures of that run. Both came from flip-flops
that changed state without a clock in the simulation (`doc/failures/latch-state-flips.md`), which
is not removed yet; the rows stay in `signoff/pending`.

![steady state at 10 mA, tt](steady_10ma_tt.png)

![steady state at 50 mA, tt](steady_50ma_tt.png)

The plots are made by `doc/plots/steady_waveforms.py` (`make plots RUN=...`) from the `steady`
records of the stopped `signoff run` of commit af27230, whose circuits are those above; in that
run both records regulated (1.51 % and 1.54 % error).
