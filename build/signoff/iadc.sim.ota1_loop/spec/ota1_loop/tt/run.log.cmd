cd /work/main/build/signoff/iadc.sim.ota1_loop/spec/ota1_loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ota1_loop/spec/ota1_loop/tt/run.sp
