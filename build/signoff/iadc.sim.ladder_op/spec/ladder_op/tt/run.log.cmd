cd /work/main/build/signoff/iadc.sim.ladder_op/spec/ladder_op/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ladder_op/spec/ladder_op/tt/run.sp
