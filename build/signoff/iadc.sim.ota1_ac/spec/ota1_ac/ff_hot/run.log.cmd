cd /work/main/build/signoff/iadc.sim.ota1_ac/spec/ota1_ac/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ota1_ac/spec/ota1_ac/ff_hot/run.sp
