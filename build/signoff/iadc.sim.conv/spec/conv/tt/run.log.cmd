cd /work/main/build/signoff/iadc.sim.conv/spec/conv/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.conv/spec/conv/tt/run.sp
