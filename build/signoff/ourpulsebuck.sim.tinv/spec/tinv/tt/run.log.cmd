cd /work/main/build/signoff/ourpulsebuck.sim.tinv/spec/tinv/tt && stdbuf -oL ngspice -b /work/main/build/signoff/ourpulsebuck.sim.tinv/spec/tinv/tt/run.sp
