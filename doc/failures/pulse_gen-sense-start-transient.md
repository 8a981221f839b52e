# pulse_gen: sense loop start transient

In the first sense loop, VC (the gate of the pair) was clamped to AVDD and both pair currents were switched on with SENSE_EN. When sensing started, MB stayed off until VC came down, so MNB pulled PG to 0.18 V and the pass device dragged SD 320 mV below SW_SENSE. C_T reached 0.26 V, a third of the trip level, within 20 ns, while the coil current was still near zero (clean-pulse rerun of the pulse_gen bench outside signoff with the header that signoff writes, tt, schematic). Q_P met its row only because C_T had been sized with that charge included.

With the larger pair of the offset fix the same scheme failed in other ways, in reruns of the same deck:

- A keep-alive current of 1 uA on MA that rose to 4 uA when sensing started let PG fall to 0.15 V, and C_T reached 0.26 V in 20 ns again.
- A long mirror device switched at its drain dumped PG into its collapsed channel (1.5 V in 0.2 ns). Switched at its source, its channel charge kicked the mirror gate NB, and PG then took about 200 ns to come down.
- With MA biased in every state, MB conducted about 1.7 uA from the PG clamp into SW_SENSE while not sensing, because its gate sits at VC and PG at AVDD, so the block drew 6.2 uA at tt against its 5 uA. A transmission gate that opened MB's drain in idle left that drain floating, MB's channel drained it to 0.2 V as SW rose, and PG followed it down when sensing started (Q_P of 4.8 nC at tt). Holding that drain at VC instead gave 9.5 nC.

The fix keeps MA biased at its sensing current of 1 uA in every state, so VC is settled when sensing starts. MNB is never switched off: MSI steers it to VC while not sensing and MSB to PG while sensing, and MNA takes over MA's bias during sensing through MSA into the large VC node. The reference branch was cut from 2 to 0.5 uA. MB's drain stays on PG, and its idle current of about 1 uA is paid for by the lower pair current, so the block draws 4.4 uA at tt and ss_cold and 4.7 uA at ff_hot (transient with DRV_EN high and REQ low, averaged from 3 to 4 us, schematic), against 4.0 to 4.2 uA before. C_T was resized from 88 x 88 um to 78 x 78 um.

In reruns of the clean-pulse deck with REQ held high, so that each low side hands over to a new high side, CCM pulses of 151 to 235 ns that started at 72 to 110 mA gave 1.4 to 3.8% less charge than the DCM pulse at tt, ss_cold and ff_hot. Pulses of 102 to 136 ns, which start above 120 mA and are shorter than any at the 100 mA full load, gave 5 to 13% less.
