mode flips of a phases stub: holdq falls to 0 for 20 ns between updates
.include tests/cases/phases_flips_stub.inc
.include tests/cases/phases_flips_harness.inc
.param dip=0
.end
