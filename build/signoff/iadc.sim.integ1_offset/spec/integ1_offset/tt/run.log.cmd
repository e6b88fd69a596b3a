cd /work/main/build/signoff/iadc.sim.integ1_offset/spec/integ1_offset/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.integ1_offset/spec/integ1_offset/tt/run.sp
