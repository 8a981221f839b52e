cd /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/ff_hot/run.sp
