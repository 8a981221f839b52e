# zcd: ZC and soft valley trips outside their windows

The zero-cross trip is judged on the DCM slope (0.545 mA/ns), where the
comparator's delay of 17 to 19 ns costs about 10 mA. With a static trip of
18 to 21 mA, ZC rose at 7.6 to 10.9 mA against the 15 to 25 mA window. The
soft valley level tripped at 59.2 mA at ss_cold, under its 60 mA floor,
because the replica current follows the bias current, which is lowest there
(zcd bench, signoff run of commit 7994b8c, schematic).

Fix. The ZC branch current went from 8 to 12 uA with the common-gate device
from two to three units, so the current density and the centring against MD
are unchanged and the static trip rises by half, to about 30 mA. The ZC
second-stage input is now a low-Vt device, which trips about 0.3 V lower on
the first-stage output and saves 1 to 1.5 ns. The soft valley replica went
from 17 to 20 units and the run replica kept its 42 units (three units moved
from the run chain to the shared chain).

After the fix (zcd bench, `signoff sim ... zcd`, schematic):

| corner  | ZC on slope | ZC delay | valley, run | valley, soft |
|---------|-------------|----------|-------------|--------------|
| tt      | 22.5 mA     | 18.0 ns  | 174.3 mA    | 78.2 mA      |
| ss_cold | 19.5 mA     | 19.0 ns  | 160.8 mA    | 71.4 mA      |
| ff_hot  | 24.2 mA     | 17.0 ns  | 180.2 mA    | 81.5 mA      |

The delay still sits close to its 20 ns limit at ss_cold and ZC close to
25 mA at ff_hot. Both come from the first stage, which must climb about
0.7 V with a current that grows only with the SW ramp. A preamplifier ahead
of the high-impedance node is the next step if mismatch or layout moves
either figure.

A converter run (tt, 10 mA, see pulse_gen-charge-bound-lost.md) once ended a low side with about
90 mA in the coil, which first looked like a false ZC after the blanking. A later rerun showed
that BIAS_EN had fallen in the same time step (a flip-flop changing state without a clock in the simulation,
latch-state-flips.md), so the zero-cross comparator had lost its bias; no false ZC of a
biased comparator has been seen. The zcd bench prints `zc_glitch_v`, the highest ZC from the CCM
hand-over through the next high-side pulse and the body-diode decay after it; it is not judged.
