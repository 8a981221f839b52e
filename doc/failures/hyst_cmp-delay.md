# hyst_cmp: latch load too slow for 10 ns

## Symptom

With the hysteresis set near 2 mV by the cross-coupled load alone, the delay at 5 mV overdrive was 14.9 ns at tt and 15.9 ns at ss_cold (bench `hyst_cmp`, schematic), against a 10 ns limit at ss_cold.

## Cause

A cross-coupled load that is only a few percent stronger than the diode load regenerates slowly, and in the latched state it swings nodes A and B by about 0.47 V, which they must travel back before the second stage flips. The hysteresis was also very steep in the width ratio (0.5 mV at 1.075, 3.3 mV at 1.10 at tt), so load mismatch would have moved it a lot.

## Fix

The cross-coupled pair is now 5% weaker than the diode pair, so the first stage stays linear with high gain and a small swing. The hysteresis comes from a small current (pfet_01v8 W 0.42 L 8 from the bias diode) that is steered into A while REQ is high and into B while REQ is low, so the hysteresis is this current over the input transconductance. With the small input pair the delay fell to 5.9 ns at tt and 7.2 ns at ss_cold. The input pair was then enlarged for offset (W 8 L 0.75, two fingers) with W 2 L 1 loads, which gives 8.9 ns at tt and 9.9 ns at ss_cold, so the margin at ss_cold is small.
