bias network currents, power-down and start-up

* supplies; the block's ground return is measured apart from the loads
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddl vddl 0 {vdd}
vgnd gndb 0 0

* reference, 5 uA with its source impedance
iref vddr ibias 5u
rref ibias 0 10meg
cref ibias 0 1p

* power-down through 50 ohm, released at 2 us
vpd pdsrc 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
vpdb pdbsrc 0 pwl(0 0 2u 0 2.005u {vdd})
rpd pdsrc pd 50
rpdb pdbsrc pdb 50

xbias vddb gndb ibias pd pdb vbn vbnc vbp vbpc bias

* both amplifiers load the bias lines, outputs held near 0.9 V
vcmi vcmisrc 0 0.975
rcmi vcmisrc vcmi 1k
vcmc cmcsrc 0 0.6375
rcmc cmcsrc cmc 1k
vout outsrc 0 0.9
xa vddl 0 vcmi vcmi oap oan cmc vbn vbnc vbp vbpc ota1
xb vddl 0 vcmi vcmi obp obn cmc vbn vbnc vbp vbpc ota2
roap oap outsrc 100k
roan oan outsrc 100k
robp obp outsrc 100k
robn obn outsrc 100k

.control
set num_threads=1
tran 2n 6u

* currents into the block, all returned through its vss pin
meas tran ipd avg i(vgnd) from=1.5u to=1.95u
meas tran iact avg i(vgnd) from=5.5u to=5.95u
meas tran ivddpd avg i(vddb) from=1.5u to=1.95u
meas tran irefpd avg i(vddr) from=1.5u to=1.95u
meas tran vpinpd avg v(ibias) from=1.5u to=1.95u
let idd_pd = ipd*1e6
let idd_active = iact*1e6
let ivdd_pd = -ivddpd*1e6
let iref_pd = -irefpd*1e6
echo "idd_active_ua = $&idd_active"
echo "idd_pd_ua = $&idd_pd"
echo "idd_pd_vdd_pin_ua = $&ivdd_pd"
echo "iref_pd_ua = $&iref_pd"
echo "ibias_pin_pd_v = $&vpinpd"

* powered-down levels
meas tran vbnpd find v(vbn) at=1.9u
meas tran vbncpd find v(vbnc) at=1.9u
meas tran vbppd find v(vbp) at=1.9u
meas tran vbpcpd find v(vbpc) at=1.9u
echo "vbn_pd_v = $&vbnpd"
echo "vbnc_pd_v = $&vbncpd"
echo "vbp_pd_v = $&vbppd"
echo "vbpc_pd_v = $&vbpcpd"

* settled levels and the last exit from a 1 mV band after release
meas tran vbnf find v(vbn) at=5.95u
meas tran vbncf find v(vbnc) at=5.95u
meas tran vbpf find v(vbp) at=5.95u
meas tran vbpcf find v(vbpc) at=5.95u
echo "vbn_v = $&vbnf"
echo "vbnc_v = $&vbncf"
echo "vbp_v = $&vbpf"
echo "vbpc_v = $&vbpcf"
let en = abs(v(vbn) - vbnf)
let enc = abs(v(vbnc) - vbncf)
let ep = abs(v(vbp) - vbpf)
let epc = abs(v(vbpc) - vbpcf)
meas tran tn when en=1e-3 cross=last
meas tran tnc when enc=1e-3 cross=last
meas tran tp when ep=1e-3 cross=last
meas tran tpc when epc=1e-3 cross=last
let tlast = max(max(tn, tnc), max(tp, tpc))
let settle = (tlast - 2u)*1e6
echo "settle_us = $&settle"

* current soon after release; a zero-current state would leave it near zero
meas tran imid avg i(vgnd) from=2.2u to=2.4u
let iearly = imid*1e6
echo "idd_early_ua = $&iearly"
.endc
.end
