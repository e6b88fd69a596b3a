phases: mode flips over a compressed conversion run with two power-downs, trapezoidal integration
.options klu method=trap
.include benches/phases_flips.inc
.end
