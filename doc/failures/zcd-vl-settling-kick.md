# zcd: VL wrong after the replica gates rise

The replica gates (RG) rise about 7 ns after LS, once GN has pulled SW off the body diode. Their 47 gates couple about 1 pC into the chain nodes, which sit near -0.2 to -0.5 V after the dead time. The 42-unit VL chains are a slow RC line, so SV rose to 0.58 V and came back only 6 to 8 ns later. While SV was high, MV was off, O1V rose to AVDD and VL fell with 300 mA in the coil (zcd bench, `signoff sim signoff/ourpulsebuck.toml zcd --corner ff_hot`, schematic).

| Attempt | Change | Result at ff_hot |
|---|---|---|
| 1 | ZC and VL gated by LS and ZEN | settle_vl_wrong = 2 (HS of 200 and 400 ns) |
| 2 | VL also gated by READY, an RC delay of 56 kohm and 200 fF after RG | settling cases pass, but O1V had been driven to AVDD and VL fell for 1 ns at READY, so the run valley read 295 mA |
| 3 | READY delay of 140 kohm | valley and settling pass, but pulse_gen_cases missed 3 at tt (blank_hold, ls_runt1, ls_runt2), because VL stayed high until 26 ns after LS and the CCM hand-over came too late |
| 4 | MKV holds O1V low until READY, READY back to 56 kohm | every zcd figure in its window at tt, ss_cold and ff_hot; pulse_gen_cases 0 at tt and ff_hot, 3 at ss_cold |

The fix keeps O1V clamped while the chains settle, so the first stage never leaves its safe state, and VL follows the comparator about 15 ns after LS at tt. The ZC chain has seven units and settles before the blanking ends.

At ss_cold the pulse_gen bench (`signoff sim signoff/ourpulsebuck.toml pulse_gen --corner ss_cold`, schematic) still gives one pulse instead of two in blank_hold, ls_runt1 and ls_runt2: VL is released later there (res_high_po at its high corner, slower gates) and must then climb from the clamped state on 12 uA, so it is not low yet when REQ asks for the CCM hand-over. Shorter VL chains, with more branch current, would settle before the blanking ends and remove the READY delay; that change is not made yet, and pulse_gen_cases is on the open list.
