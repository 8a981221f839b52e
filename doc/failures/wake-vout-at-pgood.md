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

Open, one attempt (the run above). A PGOOD count sized on this record would be about 160 cycles
(10 us); the step table keeps 64 until the settling is understood at every corner and load, and
wake_vout_pgood stays in `signoff/pending`.
