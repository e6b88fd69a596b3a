cd /work/main/build/signoff/iadc.sim.ota2_loop/spec/ota2_loop/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ota2_loop/spec/ota2_loop/tt/run.sp
