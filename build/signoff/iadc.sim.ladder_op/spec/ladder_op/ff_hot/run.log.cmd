cd /work/main/build/signoff/iadc.sim.ladder_op/spec/ladder_op/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.ladder_op/spec/ladder_op/ff_hot/run.sp
