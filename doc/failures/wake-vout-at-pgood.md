# Wake-up: Vout below the band when PGOOD rises

## Symptom

In the tt `wake` run at 10 mA (schematic, `signoff sim`, trtol=3, rewritten sequencer) the
first trip came at 6.4 us with Vout near 0.99 V and PGOOD rose 64 cycles later, at 10.4 us, with
Vout at 1.150 V, 4.15% below 1.2 V against the 3% of the project's wake_vout_pgood row. Vout
reached the 2% band of its final 1.205 V only at 18.8 us, still inside the 25 us of wake_time.

## Cause

After the first trip the converter runs in DCM at 10 mA, and each request comes only when the
divided output, led by the midpoint through Cc, falls below the threshold. Vout then rose by
about 20 to 40 mV a microsecond at first and by about 10 mV a microsecond near 1.15 V, a time
constant of about 3 to 4 us, longer than the midpoint's 1.1 to 1.8 us that the 64 cycles were
sized for.

## Status

Open. In the six runs of `make wake-records` (commit 3b4c4e9, schematic, doc/wake_records.md)
Vout was 3.18 to 6.33% below 1.2 V when PGOOD rose at 10 mA and 3.64 to 4.95% at 100 mA, so
wake_vout_pgood stays in `signoff/pending`. The step table keeps 64 cycles. The next step is a
shorter settling constant rather than a longer count: four units a string in place of six
(Thevenin 50 kohm, 6 uA at 1.2 V) would bring Rth * Cc / k from about 4 to 2.7 us and move the
first trip closer to 1.2 V, and needs the divider bench and the wake records rerun.
