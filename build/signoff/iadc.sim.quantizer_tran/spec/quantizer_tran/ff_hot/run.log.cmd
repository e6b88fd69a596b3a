cd /work/main/build/signoff/iadc.sim.quantizer_tran/spec/quantizer_tran/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.quantizer_tran/spec/quantizer_tran/ff_hot/run.sp
