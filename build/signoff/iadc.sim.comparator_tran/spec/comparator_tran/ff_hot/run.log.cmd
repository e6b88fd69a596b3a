cd /work/main/build/signoff/iadc.sim.comparator_tran/spec/comparator_tran/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.comparator_tran/spec/comparator_tran/ff_hot/run.sp
