# pulse_gen: charge dumped on C_T at the start of HS

The sense loop was first enabled by HS itself. HS rises a few nanoseconds before GP falls, so the loop pulled the sense drain SD down to the idle SW level (1.2 V in DCM, near 0 V in CCM), and when SW then rose the sense FET pushed a large saturated current through the pass device. C_T jumped by 26 mV (about 0.35 pC, 3.5% of the pulse charge) within 3 ns (pulse_gen bench, tt, schematic).

The loop is now enabled by SENSE_EN, which is HS and GP low. Until then SD stays parked at VIN, and the loop starts with SW already close to VIN. The charge of the GP edge itself is not counted, which is below 2% at the CCM valley currents.
