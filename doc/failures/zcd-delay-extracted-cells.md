# zcd: zero-cross delay over its limit with extracted cells

## Symptom

Once the kit cells in zcd came from their extracted layouts and its logic nets carried wire loads, zero_cross_delay rose from 18.1 to 19.2 ns at tt and reached 20.19 ns at ss_cold against 20 ns (bench `zcd`, schematic, `signoff sim signoff/ourpulsebuck.toml zcd --corner ss_cold`). It was 18.2 ns at ff_hot.

## Cause

The delay was already within 5% of its limit (design review M8). ZC is driven by a nor2_1 whose extracted output node and 4 fF of wire add to the load, and the second-stage outputs now see the extracted input capacitance of their kit gates.

## Fix

Not fixed yet. The row is open in signoff/pending. The first-stage swing limit named in the zcd note on its slow first stage is the next step.
