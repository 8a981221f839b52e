cd /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/ss_cold && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/ss_cold/run.sp
