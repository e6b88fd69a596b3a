transmission-gate unit, on-resistance at mid-rail
vdd vdd 0 {vdd}
vc c 0 {vdd}
vcb cb 0 0
va a 0 {vdd/2}
vb b 0 {vdd/2 - 0.01}
xsw a b c cb vdd 0 tgate

.control
set num_threads=1
op
let ron = 0.01/abs(i(vb))
echo "ron_ohm = $&ron"
.endc
.end
