mode flips of a phases stub: clean modes
.include tests/cases/phases_flips_stub.inc
.include tests/cases/phases_flips_harness.inc
.end
