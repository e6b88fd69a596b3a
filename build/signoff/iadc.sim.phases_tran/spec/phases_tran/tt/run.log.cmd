cd /work/main/build/signoff/iadc.sim.phases_tran/spec/phases_tran/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iadc.sim.phases_tran/spec/phases_tran/tt/run.sp
