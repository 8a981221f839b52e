cd /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/ff_hot/run.sp
