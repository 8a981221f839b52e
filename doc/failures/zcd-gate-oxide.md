# zcd and damper: gate oxide above 1.98 V

The zcd bench drives SW from -0.86 V (body diode in the dead times and in the decay after a truncated pulse) to VIN + 0.5 V (LS ending with -10 mA in the coil) through the real power switches, and prints `device_v_max`, the largest gate-source or gate-drain voltage of any zcd or damper MOSFET, taken from the saved node voltages of each pair of nodes that meet at a gate. The replica gates now follow the LS phase, which removes the 2.5 to 2.8 V that the replica chains saw in the dead times with their gates on AVDD. The row is still missed at every corner (zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic):

| Corner | device_v_max | Worst damper pair | Worst zcd pairs |
|---|---|---|---|
| tt | 2.612 V | Mtp, IDLE_B to SW, 2.61 V | MGU 2.28 V, x5 (O2V) 2.20 V, x4 (O2Z) 2.09 V, MC2 2.04 V |
| ss_cold | 2.472 V | Mtp, 2.47 V | MGU 2.05 V, M2Z 2.04 V |
| ff_hot | 2.730 V | Mtp, 2.73 V, and Mtn, IDLE to SW, 2.73 V | MGU 2.52 V, x5 2.46 V, MC2 2.25 V, MKV 2.19 V, MEV and MRZ6 2.15 V, replica units 2.04 to 2.09 V |

The causes seen so far are these.

- The damper's PMOS has its gate at AVSS while it is on, and SW rings up to VIN + 0.5 V in IDLE. Its NMOS has its gate at AVDD while SW sits on the body diode in the decay after a truncated pulse. A damper that passes 1.2 V and stands both excursions needs a gate that moves with SW, or a resistor on the SW side with the switch on the FB side, and is not drawn yet.
- RGE, the gate of the two SW-side replica units, is parked near |Vtp| by a PMOS source follower. When SW falls at the end of LS, the gate capacitance of those units pulls RGE below ground, and MGU, whose gate is on AVDD, sees up to 2.5 V. RGE needs a floor near 0.3 V.
- O1V, O2V and O2Z are pulled below ground for a moment at ff_hot and tt. This was not traced to its step before the time ran out.
- During LS the replica units carry the power switch's gate drive, AVDD, while SW is 0.1 V below ground at 300 mA, so they see AVDD + |SW|, about 2.09 V at ff_hot. The power NMOS sees the same. Keeping them under 1.98 V needs a replica gate about 0.12 V below AVDD and the unit counts recentred for it.

The row stays on the open list with these figures.
