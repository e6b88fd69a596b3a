.subckt cmref vdd vss vbp vbpc vbnc vcmref1 vcmref2

* common-mode feedback references, each a replica of its amplifier's sink at the same current density,
* so that the switched-capacitor loops settle with the output common modes at vcm at every corner;
* the sink gate is taken above the nmos cascode, so the replica sink sees the amplifier's drain voltage

* first amplifier, two units: 13.75 uA in 21/8.5 there, 5 uA in 2 x 3.82/8.5 here
xsrc1a s1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit, 2.5 uA
xsrc1b s1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit, 2.5 uA
xpcas1a vcmref1 vbpc s1a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the amplifier's cascode
xpcas1b vcmref1 vbpc s1b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the amplifier's cascode
xncas1a vcmref1 vbnc k1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xncas1b vcmref1 vbnc k1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xsink1a k1 vcmref1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.82 l=8.5 ad=1.11 as=1.11 pd=8.22 ps=8.22 $ 21/5.5 um, the amplifier's density
xsink1b k1 vcmref1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.82 l=8.5 ad=1.11 as=1.11 pd=8.22 ps=8.22 $ 21/5.5 um, the amplifier's density

* second amplifier, one unit: 7.5 uA in 4.4/3 there, 2.5 uA in 1.47/3 here
xsrc2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit, 2.5 uA
xpcas2 vcmref2 vbpc s2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the amplifier's cascode
xncas2 vcmref2 vbnc k2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xsink2 k2 vcmref2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.47 l=3 ad=0.43 as=0.43 pd=3.52 ps=3.52 $ 4.4/3 um, the amplifier's density

* decoupling against the charge of the switched caps
xcd1 vcmref1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF
xcd2 vcmref2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF

* wire loads
cw_vcmref1 vcmref1 vss 10f
cw_vcmref2 vcmref2 vss 10f
cw_k1 k1 vss 2f
cw_k2 k2 vss 2f
.ends
