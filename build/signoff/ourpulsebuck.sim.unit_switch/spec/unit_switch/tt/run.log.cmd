cd /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.unit_switch/spec/unit_switch/tt/run.sp
