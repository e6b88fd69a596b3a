cd /work/main/build/signoff/iadc.sim.dac_tran/spec/dac_tran/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.dac_tran/spec/dac_tran/ff_hot/run.sp
