# zcd and damper: gate oxide above 1.98 V

The zcd bench drives SW from -0.86 V (body diode in the dead times and in the decay after a truncated pulse) to VIN + 0.5 V (LS ending with -10 mA in the coil) through the real power switches, and prints `device_v_max`, the largest gate-source or gate-drain voltage of any zcd or damper MOSFET, taken from the saved node voltages of each pair of nodes that meet at a gate. Kit cells are checked from each input to their output and rails. The pairs are written by `benches/measure/stress_pairs.py` into `benches/blocks/zcd_stress.spice`, which must be rerun after any change to either netlist.

At ff_hot AVDD is 1.98 V, so the row fails as soon as a node that faces a gate on the other rail leaves its own rail by more than 0.5 mV.

## First round

In the first clean-clone run the row read 2.611 V at tt, 2.47 V at ss_cold and 2.729 V at ff_hot. The damper transmission gate sat on SW with its gates on the rails, the SW-side replica units pulled RGE below ground, RG rose to AVDD while the chains sat below ground, and the second-stage inputs were kicked below ground at the end of LS. The fixes were these.

- The damper is a 310 ohm res_high_po resistor from SW to DS, then a cascode PMOS with its gate on AVSS and the switch PMOS, 70 um each (see Power stage: switches, damper and driver, section Damper).
- RG is coupled through CG from the inverter output, so it rises to about 0.94 AVDD, and RGE, RGR and RGS are passed from RG by PMOS switches. The replica chains are shorter, so they settle in about 2 ns.
- RGE is parked near 0.6 V by a high-Vt follower (MGD) with a floor from VG (MFE), O1Z and O1V have floors from VG, READY ends with LS, and O2Z and O2V are held high by PMOS devices (MH3, MH4) until ready.
- The replica gates follow GN through a PMOS with its gate on AVSS (see the note "zcd: GN at a kit gate").

After that round the row read 1.939 V at tt, 1.963 V at ss_cold and 2.120 V at ff_hot (`signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic of commit d94c66e). A rerun of the ff_hot deck with every node saved showed 83 pairs above 1.98 V in these groups.

| Event | Nodes | Worst pair | Cause |
|---|---|---|---|
| ZEN rises | O1V -0.09 V, O1Z -0.04 V, O2V and O2Z +0.05 V, B0 and BR +0.08 V | 2.120 V, M2V | EN_B falls in 0.2 ns. The branch sources B1 to B4 jump from 1.42 V to AVDD and lift PB by 0.3 V through the gate capacitance of MP1 to MP4, and MC1 and MC2 inject their channel charge. |
| ZEN and LS fall with ZC high | O2Z -0.088 V | 2.068 V, x4 | MKZ pulls O1Z down by 1.5 V in 0.1 ns through the gate-drain capacitance of M2Z, and RDYQ falls on MH3. |
| SW rises | damper IDLE_B +0.07 V | 2.050 V, Mip and Min | The 70 um switch couples the SW edge into its own gate. |
| LS ends at 300 mA | RGE 1.87 V with SW at -0.17 V, O1V -0.10 V | 2.042 V, MEV | RGE falls only after RGN, RGX and RG, about 0.4 ns after LS, and SW has left the NMOS by then. With the chain still on, SW drags SV and SZ below ground and MV and MZ pull the first stage down. |
| LS rises | GNF -0.043 V | 2.030 V, x9 | MNG turns off and kicks the floating GNF. |
| READY | O2Z and O2V +0.048 V, O1Z -0.035 V | 2.063 V, M2Z | MH3 and MH4 turn off and leave their channel charge on high-impedance nodes. |
| HS ends, LS ends | RGR and RGS -0.05 V, RG -0.035 V | 2.030 V, MNR2 | The chain couples the SW fall into the replica gates. |
| kit-cell edges | ENLS_B, ENRDY, ENRDY_B, READY, O2V_B, LS_N, RDYQ 10 to 37 mV past a rail | 2.01 to 2.02 V | Miller bumps of the kit gates at 0.1 to 0.2 ns edges. |

## Attempts on the ff_hot excursions

Each attempt was run as the zcd bench through `signoff sim` on netlists edited from the schematics, schematic, and read in a rerun of the same deck with every node saved.

| Attempt | Change | tt | ss_cold | ff_hot | Worst pair at ff_hot |
|---|---|---|---|---|---|
| 1 | EN_B through 93 kohm and 50 fF, LS_N through 19 kohm, 50 fF on GNF, x9 as nand2_2, damper gate through 37 kohm from a 40 um and 10 um inverter | not run | not run | 2.126 V | M2V, O1V at -0.148 V at the end of the 300 mA LS |
| 2 | as 1, with MGL pulling RGE down from LS, and READY_B and RDYQ each through 19 kohm and 50 fF | not run | not run | 2.364 V | x5, O2V at -0.38 V when ZEN fell with ZC high |
| 2, variant | as 2 without the READY_B and RDYQ filters, x9 back to nand2_1 | not run | not run | 2.131 V | M2V, O1V at -0.151 V at the end of LS |
| 3 | as the variant, with NMOS clamps from SV and SZ to AVSS | 1.922 V | 2.047 V with the clamps on RGN, 1.997 V on LS_N | 2.068 V | x4, O2Z at -0.088 V when ZEN fell with ZC high |
| 3, kept | as 3 with the clamps on LS_N and without the 50 fF on GNF | 1.922 V | 1.844 V | 2.068 V | the same |

Attempt 1 cut the excursions at the ZEN rise from up to 90 mV to about 10 mV and removed the damper gate from the list. It also showed that the fast EN_B at the ZEN fall had been hiding the O1V dip at the end of LS: MC2 clamped O1V there only because the bench ends ZEN and LS together. Attempt 2 moved RGE off the list. Slowing RDYQ made MH4 turn on after MKV had pulled O1V down, so O2V followed O1V through M2V to -0.38 V, and those filters were dropped. A stronger RG edge (x10 as inv_8) gave 2.135 V and was dropped too. In attempt 3 the clamp gates on RGN slowed RGN at ss_cold, and so did the 50 fF on GNF, because GNF then fell late and only one PMOS of x9 pulled RGN up. RG was then still at 1.3 V when SW reached -0.73 V, and MRW10 saw 2.05 V. The kept circuit gates the clamps from LS_N and leaves GNF without the capacitor.

## What was changed

| Device | Cell | Change | Reason |
|---|---|---|---|
| REN, CEN | zcd | 93 kohm res_high_po and 50 fF MIM between x1 and EN_B | EN_B moves in about 10 ns, so B1 to B4 rise slowly and the PB kick no longer reaches B0, BR, O2Z and O2V |
| RLN | zcd | 19 kohm res_high_po between x7 and LS_N | filters the edge bump of x7 and slows the turn-off of MNG |
| MGL | zcd | pfet_01v8_hvt W 4 from RGE to AVSS, gate on LS | RGE falls to about 1 V as soon as LS falls, before SW leaves the NMOS |
| MCSV, MCSZ | zcd | nfet_01v8 W 2 from SV and SZ to AVSS, gate on LS_N | the chains can no longer pull MV and MZ, and with them O1V and O1Z, below ground while RG is still high |
| Mip, Min, RG | damper | inverter of 40 um hvt PMOS and 10 um NMOS, then 37 kohm to IDLE_B | IDLE_B takes the charge that SW couples through MS, and the inverter output stays on its rail |

## What holds now

zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner X`, schematic, before (commit d94c66e) and after:

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| device_v_max (V) | 1.939 | 1.922 | 1.963 | 1.844 | 2.120 | 2.068 |
| zc_trip_ma | 19.253 | 19.260 | 15.982 | 15.991 | 23.453 | 23.458 |
| zc_static_ma | 28.996 | 28.995 | 26.832 | 26.836 | 30.879 | 30.877 |
| zc_delay_ns | 17.864 | 17.848 | 19.892 | 19.882 | 13.615 | 13.602 |
| vl_trip_run_ma | 192.64 | 192.69 | 180.06 | 180.12 | 176.88 | 176.92 |
| vl_trip_soft_ma | 165.15 | 165.19 | 154.27 | 154.32 | 151.60 | 151.63 |
| vl_ready_ns | 6.102 | 6.131 | 9.274 | 9.281 | 5.562 | 5.599 |
| settle_zc_wrong, settle_vl_wrong | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| iq_ua | 28.85 | 28.83 | 26.90 | 26.88 | 29.61 | 29.60 |
| idle_ua | 5.856 | 5.858 | 5.432 | 5.434 | 6.021 | 6.024 |
| ioff_na | 0.288 | 0.334 | 0.195 | 0.246 | 1.176 | 1.255 |
| zc_glitch_v | 0.00018 | 0.00017 | 0.00020 | 0.00019 | 0.00016 | 0.00016 |

The worst pair after the change is x4, O2Z against AVDD, at tt and ff_hot, and MPC, DS against AVSS, at ss_cold (the bench prints that pair's name as "0"). The damper bench at ff_hot reads sw_peak_v 2.552 V and ring50_mv 27.9 mV against 2.543 V and 28.3 mV before, and the pulse_gen bench at ff_hot still meets pulse_gen_cases, pulse_gen_ls_unarmed, pulse_charge (20.43 nC) and pulse_charge_mismatch (19.86 to 20.30 nC), all schematic. The pulse_gen bench was not run at tt or ss_cold, and no converter bench was run.

The row is met at tt and ss_cold and still missed at ff_hot, where 75 pairs remain above 1.98 V. These are the groups left.

- ZEN and LS fall with ZC high: O2Z at -0.088 V (2.068 V).
- READY: O2Z and O2V at +0.048 V and O1Z at -0.035 V, from the channel charge of MH3, MH4 and MKZ (2.063 V).
- The end of HS and of LS: RGR and RGS at -0.05 V and RG at -0.035 V (2.015 to 2.030 V).
- ZEN rises: B0, BR, O2Z and O2V about 9 mV above AVDD and O1V 10 mV below ground, 2.5 ns after the edge, and O1V at -0.023 V when CMP_EN falls (2.006 to 2.009 V).
- Kit-cell edges: ENLS_B, ENRDY, ENRDY_B, READY, O2V_B and GNF 12 to 37 mV past a rail (2.01 to 2.02 V).

O2Z and O2V carry only a few femtofarads and no restoring path while MH3 and MH4 are off, so their kicks do not depend on edge speed. A dummy switch that takes back the channel charge of MH3 and MH4, and a slower MKZ clamp with MH3 still turning on first, are the next steps. The kit-gate bumps need every gate-facing logic net fed through a resistor with a capacitor large against the Miller capacitance of its loads. Capacitance on O2Z would slow ZC, which has only 0.12 ns of margin at ss_cold. The row stays on the open list for ff_hot.
