# bias: start-up device held the core at a false point

## Symptom

At ss_cold the bias settled with every output at 0.12 uA instead of about 1.6 uA (bench `bias`, schematic). The start-up node ST stayed high.

## Cause

The first start-up device connected PG to NG. Once on, it tied the two gate nets together near 0.55 V, so the core carried little current and the sense device (a copy of MN1) could not pull ST below the weak pull-up. The loop held itself.

## Fix

The start-up device now pulls PG to AVSS. Any residual start-up current drives more current into MN1, which turns the sense device on harder and releases ST. The pull-up is two pfet_01v8 W 0.42 L 8 in series instead of one L 20 device, because the L 20 device fell into a model bin with a negative Pclm outside the signoff setup. The core also runs at 1 uA with the outputs mirrored up by two, which keeps the ff_hot total at 12.5 uA.
