# Wake-up: slow settling after the first trip

## Symptom

At ss_cold into 10 mA, Vout reached 0.92 V 11 us after EN and then crept to within 2% of its
final value only at 25.8 to 26.8 us, against a 25 us limit (wake bench, `signoff sim` on the
schematic, before and after the soft valley fix).

## Cause

While Vout ramps at a rate r, Cc carries Cc * r / 2 into the midpoint, which then leads its
divided value by Rth * Cc * r / 2. The first trip therefore comes near 0.9 V. From then on the
loop holds MID at REF, so Vout obeys k * Vout + Rth * Cc * dVout/dt = REF with the divider
ratio k = 0.5, and it settles with Rth * Cc / k, twice the midpoint time constant. With
Rth = 125 kohm and Cc = 27 pF that was about 6 us, and 2% of a 0.28 V step takes four of them.

A 75 kohm resistor from X to FB was tried first, on the guess that X lagged Vout through
Rr * (Cr + Cc). It changed the settling by less than 1 us and raised the injection return at tt
from 13% to 19%, so it was taken out again.

## Fix

The divider strings went from 10 to 6 units of 25 kohm each (Thevenin 75 kohm, 4 uA at 1.2 V),
with Cc kept at 27 pF. The midpoint time constant is now 1.14 to 1.76 us (divider bench, three
corners), inside its 1 to 3 us row, and the wake-up settling constant is about 3 us. The
injection return is 1.4 to 18.5% and the ramp at tt 26.8 mV.

The faster midpoint relaxed too far during the 0.5 us between the two delay steps of the
hyst_cmp bench, so its second step now comes 0.2 us after the first; the overdrive printed by
the bench is 4.5 to 6.3 mV and the delay 5.9 to 9.9 ns.
