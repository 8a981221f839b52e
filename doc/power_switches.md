# Power stage: switches, damper and driver

All figures below are **schematic** simulations (no layout, no extracted wiring) made with
`signoff sim signoff/ourpulsebuck.toml BENCH --corner tt,ss_cold,ff_hot`, benches
`unit_switch` (benches/blocks/unit_switch.sp) and `driver` (benches/blocks/driver.sp).
Corners as locked: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ff_hot (1.98 V, 85 C).

## Unit switch (bench `unit_switch`)

One unit, W = 7 um, nf = 1, junction areas as the xschem symbol computes them.
Ron x W at |Vgs| = vdd and |Vds| = 50 mV; Ioff / W at Vgs = 0 and |Vds| = vdd (drain current:
channel, GIDL and drain junction). Currents from a short transient, not from an operating point.

| device | L (um) | Ron x W tt (ohm um) | ss_cold | ff_hot | Ioff tt (nA/um) | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| pfet_01v8 | 0.15 | 3789 | 4713 | 3301 | 0.11 | 0.00041 | **45** |
| pfet_01v8 | 0.25 | 5735 | 7288 | 4974 | 0.00027 | 0.00023 | 0.00095 |
| pfet_01v8 | 0.35 | 7587 | 9753 | 6619 | 0.00029 | 0.00024 | 0.00069 |
| pfet_01v8 | 0.5 | 10253 | 13269 | 8980 | 0.00039 | 0.00026 | 0.0010 |
| nfet_01v8 | 0.15 | 921 | 1019 | 1001 | 0.00034 | 0.00024 | 0.0034 |
| nfet_01v8 | 0.25 | 1308 | 1379 | 1403 | 0.00035 | 0.00024 | 0.0060 |
| nfet_01v8 | 0.35 | 1652 | 1735 | 1778 | 0.00037 | 0.00024 | 0.0063 |
| nfet_01v8 | 0.5 | 2197 | 2286 | 2401 | 0.00036 | 0.00024 | 0.0052 |

The PMOS at L = 0.15 um leaks 45 nA/um at ff_hot (DIBL); from L = 0.25 um on, leakage falls by
more than four decades to the junction floor (about 1 pA/um). The NMOS leaks little at any length.

The same bench also measures the chosen arrays themselves (cells `power_pmos`, `power_nmos`):

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| pmos_array_ohm (ohm) | 0.542 | 0.697 | 0.473 | 0.8 at ss_cold |
| pmos_array_ioff_ua (uA, SW = 0) | 0.0041 | 0.0034 | 0.0097 | 2 at ff_hot |
| nmos_array_ohm = nmos_mv_per_ma (ohm, mV/mA) | 0.329 | 0.364 | 0.357 | 0.4 at ss_cold |
| nmos_array_ioff_ua (uA) | 0.0009 | 0.0007 | 0.0097 | |
| pmos_array_cg_pf (Qg / vdd, drain at 1.2 V) | 22.4 | 20.7 | 24.2 | |
| nmos_array_cg_pf | 3.20 | 3.08 | 3.31 | |

## Choice

- **power_pmos: pfet_01v8, L = 0.35 um, 2000 units of W = 7 um nf = 1 (14 mm)**, bulk VIN. The
  planned choice holds: 0.70 ohm at ss_cold (limit 0.8) and 0.01 uA off at ff_hot (limit 2 uA).
  L = 0.15 um is ruled out by leakage (45 nA/um, 630 uA for 14 mm).
  Noted for later, not taken: L = 0.25 um leaks as little as 0.35 um in this model and would meet
  0.7 ohm at ss_cold with about 10.4 mm (1490 units), about half the gate area (2600 against
  4900 um2). The sense-FET unit and the pulse generator's K were planned on L = 0.35, so the
  fixed choice stays.
- **power_nmos: nfet_01v8, L = 0.15 um, 400 units of W = 7 um nf = 1 (2.8 mm)**, bulk PGND:
  0.364 ohm at ss_cold (limit 0.4), the shortest length because the NMOS leaks little at any L.
- **Zero-cross and valley conversion (NMOS drop per coil current):** 0.329 mV/mA at tt,
  0.364 mV/mA at ss_cold, 0.357 mV/mA at ff_hot (Ron at 50 mV; the thresholds of 20 mA and
  60 to 250 mA are all in the linear region). So ZC at +20 mA is 6.6 / 7.3 / 7.1 mV.
- The measured gate load of the PMOS array is 21 to 24 pF (charge over vdd, without Miller),
  below the planned 40 to 50 pF estimate; the driver was still sized and checked with the real
  array and its Miller charge in the `driver` bench.

## Damper (xschem/damper.sch)

The damper is a 310 ohm res_high_po resistor (RS, W 2.85 um, L 1.5 um) from SW to node DS, then
two pfet_01v8 in series from DS to FB, each W 70 um (nf 7) L 0.15 with bulk on AVDD. MPC, next
to DS, has its gate on AVSS. MS, next to FB, is the switch, with its gate on IDLE inverted by its
own inverter (pfet_01v8_hvt 40 um, off while parked, and nfet 10 um) through a 37 kohm
res_high_po resistor (RG). When SW moves, the 70 um switch couples about 30 fC into its gate
IDLE_B. RG lets IDLE_B take that charge and return it slowly, so the inverter output IDLE_BF,
which faces the inverter's gates, stays within a millivolt of its rail. The gate time constant is
about 4 ns.

While the switch conducts, RS takes about half of every SW excursion, so DS stays within about
0.6 V of FB even when SW rings to VIN + 0.5 V or sits on the body diode at -0.85 V. While it is
off, DS follows SW between -0.85 V and VIN, and MPC keeps the middle node at least |Vtp| above
AVSS, so MS sees at most about 1.6 V. There is no NMOS path any more, so with FB near 0 V early
in the wake-up only the part of the ring above about 0.5 V is damped.

| figure (bench `driver`, SW = 1.2 V, FB = 1.21 V, IDLE high) | tt | ss_cold | ff_hot |
|---|---|---|---|
| damper_ohm | 576 | 690 | 471 |

The `damper` bench shows the damping. The coil leaves LS with -10 mA into SW with both power
switches off, SW rises to the PMOS body diode and rings against FB = 1.2 V, and the bench prints
the peak and the peak-to-peak ring between 40 and 60 ns and between 280 and 320 ns.

| figure (bench `damper`) | tt | ss_cold | ff_hot |
|---|---|---|---|
| sw_peak_v | 2.472 | 2.346 | 2.543 |
| ring50_mv | 92 | 252 | 28 |
| ring300_mv | 0 | 0 | 0 |

The same deck run outside signoff with the earlier transmission gate (13 um PMOS and 4 um NMOS
straight on SW, 707, 914 and 487 ohm) gave 80, 248 and 21 mVpp between 40 and 60 ns and also
nothing by 300 ns, so the damping is kept. Without a damper the ring stays near 2.4 Vpp for the
whole microsecond.

## Driver (xschem/driver.sch)

Supplied from VIN and PGND. GP = buffer of NAND3(HS, DRV_EN, x) through four inverters
(hvt PMOS except the last stage; NMOS/PMOS widths 1.8/3.6, 8/16, 36/72, 180/300 um, taper about
4.5 and a final fanout of about 50 into the array); GN = inverse of NAND3(LS, DRV_EN, y) through three
inverters (2/4, 9/18, 40/80 um). This is the cross-coupled NOR non-overlap written as NAND
gates: x is GN sensed by a low-threshold, slow-rising inverter (weak hvt PMOS 0.42/1, PMOS cap
1.3 x 1.3 um on x), so GP falls only after GN is low; y is GP sensed by a high-threshold,
slow-falling inverter (weak NMOS 0.42/1, NMOS cap 3 x 3.3 um) and an inverter, so GN rises only
after GP is high. The weak devices and the caps set the dead time. DRV_EN low forces GP high
and GN low. Every PMOS that is off while parked is pfet_01v8_hvt; the NMOS that are off while
parked leak about 3 pA/um at ff_hot in this model (unit bench), so they keep L = 0.15 um.

Bench `driver`: the driver loads the real power_pmos and power_nmos; SW goes through 2.2 uH and
0.1 ohm to a 1.2 V source; HS, LS, DRV_EN and IDLE through 100 ohm with 0.5 ns edges. One 300 ns
pulse (coil to about 80 mA), a 100 ns LS, an LS-to-HS hand-over, an LS to near zero current,
then IDLE high and DRV_EN low. Definitions: dead_time_fall_ns from GP rising through 90% to GN
rising through 10%; dead_time_rise_ns from GN falling through 10% to GP falling through 90%;
delay_hs_to_gp_ns HS 50% to GP 50% with GN long low; gp_fall_ns 90% to 10%; park_leak_ua the
driver's VIN current averaged over 2.5 to 3 us, 1.85 us after DRV_EN fell (transient).

| figure | tt | ss_cold | ff_hot | aim |
|---|---|---|---|---|
| dead_time_fall_ns | 1.99 | 2.91 | 1.64 | 1 to 5 |
| dead_time_rise_ns | 2.09 | 3.62 | 1.49 | 1 to 5 |
| delay_hs_to_gp_ns | 0.59 | 0.81 | 0.54 | about 5 with the fall |
| gp_fall_ns | 0.60 | 0.63 | 0.68 | a few ns |
| gp_rise_ns | 1.00 | 1.25 | 0.92 | a few ns |
| delay_ls_to_gn_ns (LS 50% to GN 50%) | 0.72 | 0.98 | 0.62 | part of the 20 ns ZC budget |
| park_leak_ua | 0.00015 | 0.00008 | 0.0048 | 0.5 at ff_hot |
| drv_energy_per_cycle_pj | 100 | 71 | 142 | |

At 1.7 MHz (50 mA) the driver energy is about 0.17 mW at tt, inside the 0.5 mW line for gates
and SW charge. Waveforms were looked at once at tt: SW sits on the NMOS body diode
(-0.6 to -0.7 V) during both dead times and rings to about 2.45 V (PMOS body diode) after the last LS,
then the earlier damper brought it within 6 mV of 1.2 V in about 70 ns (one overshoot to 1.02 V).

## Open

- No layout; the schematics connect every terminal by labels, not wires.
- The driver inputs HS and LS come from the AVDD domain while the driver runs on VIN; the
  separate bond wires (VIN 0.5 nH) will bounce VIN against AVDD in the converter benches; not
  checked here.
