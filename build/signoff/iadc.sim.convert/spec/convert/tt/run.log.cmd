cd /work/main/build/signoff/iadc.sim.convert/spec/convert/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.convert/spec/convert/tt/run.sp
