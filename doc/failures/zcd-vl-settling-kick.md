# zcd: VL wrong after the replica gates rise

The replica gates (RG) rise about 7 ns after LS, once GN has pulled SW off the body diode. Their 47 gates couple about 1 pC into the chain nodes, which sit near -0.2 to -0.5 V after the dead time. The 42-unit VL chains are a slow RC line, so SV rose to 0.58 V and came back only 6 to 8 ns later. While SV was high, MV was off, O1V rose to AVDD and VL fell with 300 mA in the coil (zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner ff_hot`, schematic).

| Attempt | Change | Result at ff_hot |
|---|---|---|
| 1 | ZC and VL gated by LS and ZEN | settle_vl_wrong = 2 (HS of 200 and 400 ns) |
| 2 | VL also gated by READY, an RC delay of 56 kohm and 200 fF after RG | settling cases pass, but O1V had been driven to AVDD and VL fell for 1 ns at READY, so the run valley read 295 mA |
| 3 | READY delay of 140 kohm | valley and settling pass, but pulse_gen_cases missed 3 at tt (blank_hold, ls_runt1, ls_runt2), because VL stayed high until 26 ns after LS and the CCM hand-over came too late |
| 4 | MKV holds O1V low until READY, READY back to 56 kohm | every zcd figure in its window at tt, ss_cold and ff_hot; pulse_gen_cases 0 at tt and ff_hot, 3 at ss_cold |

The fix keeps O1V clamped while the chains settle, so the first stage never leaves its safe state, and VL follows the comparator about 15 ns after LS at tt. The ZC chain has seven units and settles before the blanking ends.

At ss_cold the pulse_gen bench (`signoff sim signoff/ourpulsebuck.toml pulse_gen --corner ss_cold`, schematic) still gives one pulse instead of two in blank_hold, ls_runt1 and ls_runt2: VL is released later there (res_high_po at its high corner, slower gates) and must then climb from the clamped state on 12 uA, so it is not low yet when REQ asks for the CCM hand-over. Shorter VL chains settle before the blanking ends and allow a short READY delay, and that is the fix now in place.

A later rerun found a second cause at ss_cold, a false ZC in the clean pulse from which the bench places its cases (see the note "zcd: false ZC at ss_cold ends the first LS at the blanking"). The VL chains now use units of W 3.5, 19 with SOFT and 22 without, and the ZC chain 4 units of W 4.7, so the chains carry a quarter of the gate charge and settle in about 2 ns. READY follows RG by 2.5 ns (15 kohm and 200 fF) and ends with LS, and the replica gates follow GN instead of a fixed delay after LS. MKV now lets O1V go as soon as RG rises, because MH4 and the ready gate on VL hold VL high through the kick, so O1V has settled when VL is let go. The zcd bench prints `vl_ready_ns`, from GN rising to VL falling with 40 mA in the coil: 6.10 ns at tt, 9.27 ns at ss_cold and 5.56 ns at ff_hot. With the driver's dead time of 1.5 to 3.6 ns that is inside the pulse_gen blanking at every corner (14.9, 22.4 and 11.2 ns after LS), and pulse_gen_cases is 0 at tt, ss_cold and ff_hot (`signoff sim signoff/ourpulsebuck.toml zcd --corner X` and `... pulse_gen --corner X`, schematic).
