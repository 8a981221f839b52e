# zcd: recovery after the high-side pulse

While SW sits near VIN, the replica lifts the common-gate sources to about 1.1 V, the input devices turn off, and the current loads pull O1Z and O1V to AVDD. At the start of LS the overdrive at 90 mA is only about 20 mV, so O1Z needed 14 ns to come back. ZC was still high when the 10 ns blanking ended and LS stopped at 86 mA instead of near zero (pulse_gen bench, tt, schematic).

MKZ and MKV were added. Their gates sit on the replica ends SZ and SV, so they pull the first stage low whenever SW is high. ZC is then low and VL high when LS starts, and only the ordinary zero-cross transition is left. After the fix LS ended at 9.5 mA.

The replicas now conduct only from just after GN rises until LS falls, so SZ and SV no longer follow SW during HS. MKZ and MKV keep the same role with other gates. MKZ holds O1Z low until READY, 2.5 ns after the replica gates rise, and MKV holds O1V low until the replica gates rise, while MH4 and the ready gate on VL keep VL high until READY. So ZC is still low and VL high when the comparator takes over (see the note on VL after the replica gates rise).
