cd /work/main/build/signoff/iadc.sim.convert/spec/convert/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.convert/spec/convert/ff_hot/run.sp
