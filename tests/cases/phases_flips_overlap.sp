mode flips of a phases stub: the update latches close 2 ns after the capture latches open
.include tests/cases/phases_flips_stub.inc
.include tests/cases/phases_flips_harness.inc
.param wend=0.0325u
.end
