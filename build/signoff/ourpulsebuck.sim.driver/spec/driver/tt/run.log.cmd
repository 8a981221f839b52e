cd /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.driver/spec/driver/tt/run.sp
