cd /work/main/build/signoff/iadc.sim.tgate_ron/spec/tgate_ron/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.tgate_ron/spec/tgate_ron/tt/run.sp
