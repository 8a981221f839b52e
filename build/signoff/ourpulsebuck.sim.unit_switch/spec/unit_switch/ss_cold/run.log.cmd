cd /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/ss_cold/run.sp
