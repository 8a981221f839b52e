# zcd and damper: gate oxide above 1.98 V

The zcd bench drives SW from -0.86 V (body diode in the dead times and in the decay after a truncated pulse) to VIN + 0.5 V (LS ending with -10 mA in the coil) through the real power switches, and prints `device_v_max`, the largest gate-source or gate-drain voltage of any zcd or damper MOSFET, taken from the saved node voltages of each pair of nodes that meet at a gate. Kit cells are checked from each input to their output and rails. The pairs are written by `benches/measure/stress_pairs.py` into `benches/blocks/zcd_stress.spice`, which must be rerun after any change to either netlist.

## What was wrong

In the first clean-clone run the row read 2.611 V at tt, 2.47 V at ss_cold and 2.729 V at ff_hot. The causes were these.

| Pair | Worst | Cause |
|---|---|---|
| damper Mtp and Mtn | 2.73 V | The transmission gate sat on SW with its gates on the rails, so SW at VIN + 0.5 V or at -0.85 V put the whole excursion across one oxide. |
| MGU, RGE to RGN | 2.52 V | The SW-side units pulled RGE below ground when SW fell at the start of LS. |
| replica units, RG to the chain | 2.09 V | RG rose to AVDD while the chains sat 0.1 V below ground at 300 mA. |
| M2Z, O2V and O2Z into the kit gates | 2.19 to 2.28 V | When SW fell at the end of LS with the chains still on, MZ and MV pulled O1Z and O1V below ground, and M2V's channel kicked O2V down as O1V fell. The ZEN edge did the same through the clamps MC3 and MC4. |

## What was changed

- The damper is a 310 ohm res_high_po resistor from SW to DS, then a cascode PMOS with its gate on AVSS and the switch PMOS on IDLE_B, 70 um each (see Power stage: switches, damper and driver, section Damper). While it conducts, the resistor takes about half of each excursion. While it is off, the cascode keeps the switch's drain above |Vtp|.
- RG is coupled through CG (44 x 44 um of MIM) from the inverter output, against the gate load and a reset NMOS, so it rises to about 0.94 AVDD (1.86 V at ff_hot). RGE, RGR and RGS are passed from RG by PMOS switches, so every replica gate stops at that level.
- The replica chains are shorter (4 units of W 4.7 for ZC, and units of W 3.5 for VL, 19 with SOFT and 22 without), so RG carries less charge and the chains settle in about 2 ns.
- RGE is parked by a high-Vt follower near 0.6 V and has a floor from VG (MFE), O1Z and O1V have floors from VG (MLZ, MLV), and READY now ends with LS, so MKZ and MKV hold the first stage before GN falls. O2Z and O2V are held high by PMOS devices (MH3, MH4) until ready and while disabled, in place of the NMOS clamps to AVSS, so no edge kicks them below ground.
- The replica gates follow GN, sensed through a PMOS with its gate on AVSS (see the note "zcd: GN at a kit gate").

## What holds now

zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic, after the changes above:

| Corner | device_v_max | Worst pair |
|---|---|---|
| tt | 1.939 V | M2V, O1V to O2V |
| ss_cold | 1.963 V | MEV and MRZ3, RGE to SW at the end of a 300 mA LS |
| ff_hot | 2.120 V | M2V, O1V to O2V at the ZEN edge |

The row is met at tt and ss_cold and missed at ff_hot, where AVDD is 1.98 V, so any node that faces a gate and leaves the rails by more than 0.5 mV fails. The pairs above 1.98 V at ff_hot, read from a rerun of the same deck with every node saved, fall into four groups.

- The ZEN edges. EN_B moves in about 0.2 ns, and the charge of MC1, MC2 and the branch switches pushes O1Z and O1V to -0.04 to -0.09 V and O2Z, O2V, B0 and BR to 2.03 to 2.06 V when ZEN rises, and O2Z to -0.09 V when it falls (2.03 to 2.12 V).
- The end of a 300 mA LS. RGE is still near 1.87 V when SW has fallen to -0.17 V, about 0.4 ns after LS, because it falls only through RG and MGD (2.04 V).
- Kit-cell nodes that overshoot the rails by 15 to 50 mV at fast edges: GNF, LS_N, ENLS_B, ENRDY, READY and the damper's IDLE_B (2.01 to 2.05 V).
- RG, RGR and RGS dip 30 to 50 mV below ground when the lower plate of CG falls (2.01 to 2.03 V).

Slower edges on EN_B, LS and the ready logic, or clamps that hold each of these nodes within a few millivolts of its rail, are the next step. The row stays on the open list for ff_hot.
