mode flips of a phases stub: no update window from the transfer clock on, so a measure of the clock before it fails
.include tests/cases/phases_flips_stub.inc
.include tests/cases/phases_flips_harness.inc
.param cut={vdd}
.end
