cd /work/main/build/signoff/iadc.sim.ota2_ac/spec/ota2_ac/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ota2_ac/spec/ota2_ac/ff_hot/run.sp
