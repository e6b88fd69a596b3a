.subckt cmref vdd vss vbp vbpc vbnc vcmref1 vcmref2

* common-mode feedback references, each a replica of its amplifier's sink at the same current per
* square and in the same model bin (width and length range), so that the switched-capacitor loops
* settle with the output common modes at vcm at every corner; the sink gate is taken above the nmos
* cascode, so the replica sink sees the amplifier's drain voltage
* A narrower replica at the same density sat 8 mV higher, from the kit's width bins.

* first amplifier, two units: 5.5 units in 21/8.5 there
xsrc1a s1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit
xsrc1b s1b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit
xpcas1a vcmref1 vbpc s1a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the amplifier's cascode
xpcas1b vcmref1 vbpc s1b vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as the amplifier's cascode
xncas1a vcmref1 vbnc k1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xncas1b vcmref1 vbnc k1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xsink1 k1 vcmref1 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.64 l=8.5 ad=2.22 as=2.22 pd=15.86 ps=15.86 $ 21 x 2/5.5 um, same bin as the amplifier's sink

* second amplifier, two units: 3 units in each 4.4/3 there
xsrc2a s2a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit
xsrc2b s2b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit
xpcas2a vcmref2 vbpc s2a vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the amplifier's cascode
xpcas2b vcmref2 vbpc s2b vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as the amplifier's cascode
xncas2a vcmref2 vbnc k2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xncas2b vcmref2 vbnc k2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode unit
xsink2 k2 vcmref2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.67 l=3.75 ad=1.06 as=1.06 pd=8.46 ps=8.46 $ same current per square and bin as 4.4/3 um

* decoupling against the charge of the switched caps
xcd1 vcmref1 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF
xcd2 vcmref2 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.5 pF

* wire loads
cw_vcmref1 vcmref1 vss 10f
cw_vcmref2 vcmref2 vss 10f
cw_k1 k1 vss 2f
cw_k2 k2 vss 2f
.ends
