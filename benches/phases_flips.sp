phases: mode flips over a compressed conversion run with two power-downs, gear integration
.options klu method=gear
.include benches/phases_flips.inc
.end
