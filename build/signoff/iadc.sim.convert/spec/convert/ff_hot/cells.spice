* The cells of bench convert
* ladder
.subckt ladder refp refn vss vcm vcmi vcmref thp thn
xr1 refn tap1 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr5 tap4 vcmref vss sky130_fd_pr__res_high_po w=1 l=21.9
xr6 vcmref tap6 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr11 tap10 thn vss sky130_fd_pr__res_high_po w=1 l=21.9
xr12 thn vcm vss sky130_fd_pr__res_high_po w=1 l=21.9
xr13 vcm thp vss sky130_fd_pr__res_high_po w=1 l=21.9
xr14 thp vcmi vss sky130_fd_pr__res_high_po w=1 l=21.9
xr15 vcmi tap15 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=1 l=21.9
xr24 tap23 refp vss sky130_fd_pr__res_high_po w=1 l=21.9
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm12 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm13 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm14 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm15 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm16 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm17 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm18 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm19 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm20 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi5 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi6 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi7 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi8 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi9 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi10 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp1 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp2 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp3 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp4 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp5 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn1 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn2 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn3 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn4 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn5 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref1 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref2 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmref3 vcmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vcm vcm vss 20f
cw_vcmi vcmi vss 10f
cw_thp thp vss 5f
cw_thn thn vss 5f
cw_vcmref vcmref vss 5f
.ends ladder

* bias
.subckt bias vdd vss ibias pd pdb vbn vbnc vbp vbpc
xpindown ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinswn ibias pdb vbnc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpinswp ibias pd vbnc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref1 vbnc rmid vss sky130_fd_pr__res_high_po w=0.35 l=37
xrref2 rmid vbn vss sky130_fd_pr__res_high_po w=0.35 l=37
xncref1 vbn vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncref2 vbn vbnc nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnref1 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref2 nref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp1 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp2 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp3 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp4 np vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncp1 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp2 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp3 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncp4 vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp1 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp2 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp3 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcp4 vbp vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpp1 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp2 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp3 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpp4 pp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnc1 nc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncc1 vbpc vbnc nc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdiode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoffa vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoffb vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffa vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoffb vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
.ends bias

* phases
.subckt phases_inv a y vdd vss nwidth=0.42 pwidth=0.84 nlength=0.15 plength=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l={nlength} ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l={plength} ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends phases_inv

.subckt phases_nor2 a b y vdd vss nwidth=0.42 pwidth=0.84
xna y a vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends phases_nor2

.subckt phases_nand2 a b y vdd vss nwidth=0.42 pwidth=0.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={nwidth} l=0.15 ad={0.29*nwidth} as={0.29*nwidth} pd={2*(nwidth+0.29)} ps={2*(nwidth+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={pwidth} l=0.15 ad={0.29*pwidth} as={0.29*pwidth} pd={2*(pwidth+0.29)} ps={2*(pwidth+0.29)}
.ends phases_nand2

.subckt phases_gap a y m vdd vss
xs1 a s1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs2 s1 m vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs3 m s3 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs4 s3 s4 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs5 s4 s5 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
xs6 s5 y vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3 plength=1.5
.ends phases_gap

.subckt phases_dff d ck ckb q vdd vss
xtin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m mb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xmf mb mf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtmf_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmf_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_n mb ck sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mb ckb sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi sl q vdd vss phases_inv nwidth=0.42 pwidth=0.84
xsf q sf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtsf_n sf ckb sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsf_p sf ck sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phases_dff

.subckt phases_dffr d ck ckb r rb q vdd vss
xtin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m rb mb vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xmf mb mf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtmf_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmf_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_n mb ck sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mb ckb sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi sl r q vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xsf q sf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtsf_n sf ckb sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsf_p sf ck sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phases_dffr

.subckt phases_dffs d ck ckb set setb q vdd vss
xtin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtin_p d ck m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmi m set mb vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xmf mb mf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtmf_n mf ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtmf_p mf ckb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_n mb ck sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xts_p mb ckb sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsi sl setb q vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xsf q sf vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=0.5 plength=0.5
xtsf_n sf ckb sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtsf_p sf ck sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phases_dffs

.subckt phases_out an a y yb vdd vss
xy an y vdd vss phases_inv nwidth=1 pwidth=2.5
xyb a yb vdd vss phases_inv nwidth=1 pwidth=2.5
.ends phases_out

.subckt phases_outn an y yb vdd vss
xa an a vdd vss phases_inv nwidth=0.42 pwidth=0.84
xo an a y yb vdd vss phases_out
.ends phases_outn

.subckt phases_outp a y yb vdd vss
xan a an vdd vss phases_inv nwidth=0.42 pwidth=0.84
xo an a y yb vdd vss phases_out
.ends phases_outp

.subckt phases vdd vss clk pd rst_next hold_next step2_next pre_next p1 p1b p1a p1ab p2 p2b p2a p2ab p1s1 p1s1b p1s2 p1s2b p1h p1hb p1ah p1ahb p2h p2hb rst1 rst1b rst2 rst2b pre preb pdo pdob stb
xpdinv pd pdbi vdd vss phases_inv nwidth=0.42 pwidth=0.84
xpdbuf pdbi pdi vdd vss phases_inv nwidth=0.42 pwidth=0.84
xg1 pd clk g1 vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xen1 pd en1b en1 vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xen1b g1 en1 en1b vdd vss phases_nor2 nwidth=0.42 pwidth=0.84
xen1d1 en1 en1e vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75
xen1d2 en1e en1d vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75
xg2 en1d clk g2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xen2 g2 en2b en2 vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xen2b pdbi en2 en2b vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xen2d1 en2b en2e vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75
xen2d2 en2e en2bd vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.5 plength=1.75
xck1 en2 clk ck1b vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xck2 en2bd clk ck2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68
xck2inv ck2 ck2b vdd vss phases_inv nwidth=0.42 pwidth=0.84
cw_clk clk vss 3f
cw_ck1b ck1b vss 3f
cw_ck2b ck2b vss 3f
xhold1 ck1b hold1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3
xhold2 hold1 hold2 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3
xhold3 hold2 hold3 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3
xhold4 hold3 hold4 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=6 plength=3
xck1s ck1b hold4 ck1sn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xck1sinv ck1sn ck1s vdd vss phases_inv nwidth=0.42 pwidth=0.84
xn1 ck1s t2 n1 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68
xe1 n1 e1a vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675
xe1b e1a d1 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675
xp1nor n1 d1 p1n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68
xp1inv p1n p1i vdd vss phases_inv nwidth=0.42 pwidth=0.84
xa1 n1 a1n vdd vss phases_inv nwidth=0.42 pwidth=0.84
xa1inv a1n a1i vdd vss phases_inv nwidth=0.42 pwidth=0.84
xgap1 p1i t1 m1 vdd vss phases_gap
cw_p1i p1i vss 5f
cw_a1i a1i vss 3f
xn2 ck2b t1 n2 vdd vss phases_nor2 nwidth=0.42 pwidth=1.68
xe2 n2 e2a vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675
xe2b e2a d2 vdd vss phases_inv nwidth=0.42 pwidth=0.42 nlength=3.35 plength=1.675
xp2nor n2 d2 p2n vdd vss phases_nor2 nwidth=0.42 pwidth=1.68
xp2inv p2n p2i vdd vss phases_inv nwidth=0.42 pwidth=0.84
xa2 n2 a2n vdd vss phases_inv nwidth=0.42 pwidth=0.84
xa2inv a2n a2i vdd vss phases_inv nwidth=0.42 pwidth=0.84
xgap2 p2i t2 m2 vdd vss phases_gap
cw_p2i p2i vss 5f
cw_a2i a2i vss 3f
xcka ck1b cka vdd vss phases_inv nwidth=0.42 pwidth=0.84
xckab cka ckab vdd vss phases_inv nwidth=0.42 pwidth=0.84
xcap_rst rst_next cka ckab rsta vdd vss phases_dff
xcap_hold hold_next cka ckab holda vdd vss phases_dff
xcap_step2 step2_next cka ckab step2a vdd vss phases_dff
xcap_pre pre_next cka ckab prea vdd vss phases_dff
cw_cka cka vss 3f
cw_ckab ckab vss 3f
xckm m2 ckmb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xckmb ckmb ckm vdd vss phases_inv nwidth=0.42 pwidth=0.84
xmode_rst rsta ckmb ckm pdi pdbi rstq vdd vss phases_dffr
xmode_hold holda ckmb ckm pdi pdbi holdq vdd vss phases_dffr
xmode_step2 step2a ckmb ckm pdi pdbi step2q vdd vss phases_dffr
xmode_pre prea ckmb ckm pdi pdbi preq vdd vss phases_dffs
cw_ckm ckm vss 3f
cw_ckmb ckmb vss 3f
xrstinv rstq rstqb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xholdinv holdq holdqb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xstep2inv step2q step2qb vdd vss phases_inv nwidth=0.42 pwidth=0.84
xtransfer holdq step2qb transfern vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xrst1 rstqb transfern rst1i vdd vss phases_nand2 nwidth=0.42 pwidth=0.42
xp1s1 p1i step2qb p1s1n vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xp1s2 p1i step2q p1s2n vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xp1h p1i holdqb p1hn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xp1ah a1i holdqb p1ahn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xp2h p2i holdqb p2hn vdd vss phases_nand2 nwidth=0.84 pwidth=0.84
xstbinv ck2 stbn vdd vss phases_inv nwidth=0.42 pwidth=0.84
xstbout stbn stb vdd vss phases_inv nwidth=1 pwidth=2.5
xo_p1 p1n p1i p1 p1b vdd vss phases_out
xo_p1a a1n a1i p1a p1ab vdd vss phases_out
xo_p2 p2n p2i p2 p2b vdd vss phases_out
xo_p2a a2n a2i p2a p2ab vdd vss phases_out
xo_p1s1 p1s1n p1s1 p1s1b vdd vss phases_outn
xo_p1s2 p1s2n p1s2 p1s2b vdd vss phases_outn
xo_p1h p1hn p1h p1hb vdd vss phases_outn
xo_p1ah p1ahn p1ah p1ahb vdd vss phases_outn
xo_p2h p2hn p2h p2hb vdd vss phases_outn
xo_rst1 rst1i rst1 rst1b vdd vss phases_outp
xo_rst2 rstq rst2 rst2b vdd vss phases_outp
xo_pre preq pre preb vdd vss phases_outp
xo_pd pdbi pdi pdo pdob vdd vss phases_out
.ends phases

* quantizer
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt comparator vdd vss inp inn thp thn ck q qb
xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckip cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckin cki ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail cki vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthn left thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp right thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl outl outr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr outr outl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl outl outr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr outr outl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprol outl cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpror outr cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpril left cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprir right cki vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp set outl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetn set outl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xresetp reset outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn reset outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqp1 qtop reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 q qb qtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbp1 qbtop set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbp2 qb q qbtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqbn1 qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_outl outl vss 2f
cw_outr outr vss 2f
cw_cki cki vss 3f
.ends comparator

.subckt quantizer vdd vss inp inn w1p w1n w2p w2n vcm thp thn p1s1 p1s1b p1s2 p1s2b p2 p2b stb dh dl
xcup sump bup sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap1 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap2 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap3 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1ap4 sump bw1ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp1 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp2 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp3 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bp4 sump bw1bp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p1 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p2 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2p3 sump bw2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsup1 bup inp p1s1 p1s1b vdd vss tgate
xsup2 bup vcm p1s2 p1s2b vdd vss tgate
xsup3 bup vcm p2 p2b vdd vss tgate
xsw1ap1 bw1ap w1p p1s1 p1s1b vdd vss tgate
xsw1ap2 bw1ap w1p p1s2 p1s2b vdd vss tgate
xsw1ap3 bw1ap vcm p2 p2b vdd vss tgate
xsw1bp1 bw1bp w1p p1s1 p1s1b vdd vss tgate
xsw1bp2 bw1bp vcm p1s2 p1s2b vdd vss tgate
xsw1bp3 bw1bp vcm p2 p2b vdd vss tgate
xsw2p1 bw2p w2p p1s1 p1s1b vdd vss tgate
xsw2p2 bw2p w2p p1s2 p1s2b vdd vss tgate
xsw2p3 bw2p vcm p2 p2b vdd vss tgate
xcun sumn bun sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an1 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an2 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an3 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1an4 sumn bw1an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn1 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn2 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn3 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1bn4 sumn bw1bn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n1 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n2 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n3 sumn bw2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsun1 bun inn p1s1 p1s1b vdd vss tgate
xsun2 bun vcm p1s2 p1s2b vdd vss tgate
xsun3 bun vcm p2 p2b vdd vss tgate
xsw1an1 bw1an w1n p1s1 p1s1b vdd vss tgate
xsw1an2 bw1an w1n p1s2 p1s2b vdd vss tgate
xsw1an3 bw1an vcm p2 p2b vdd vss tgate
xsw1bn1 bw1bn w1n p1s1 p1s1b vdd vss tgate
xsw1bn2 bw1bn vcm p1s2 p1s2b vdd vss tgate
xsw1bn3 bw1bn vcm p2 p2b vdd vss tgate
xsw2n1 bw2n w2n p1s1 p1s1b vdd vss tgate
xsw2n2 bw2n w2n p1s2 p1s2b vdd vss tgate
xsw2n3 bw2n vcm p2 p2b vdd vss tgate
xsrp sump vcm p2 p2b vdd vss tgate
xsrn sumn vcm p2 p2b vdd vss tgate
xrthp thp thplocal vss sky130_fd_pr__res_high_po w=0.5 l=150
xrthn thn thnlocal vss sky130_fd_pr__res_high_po w=0.5 l=150
xcthp1 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp2 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp3 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp4 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp5 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp6 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp7 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp8 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp9 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp10 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp11 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthp12 thplocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn1 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn2 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn3 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn4 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn5 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn6 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn7 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn8 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn9 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn10 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn11 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcthn12 thnlocal vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhigh vdd vss sump sumn thplocal thnlocal stb qhigh qhighb comparator
xlow vdd vss sumn sump thplocal thnlocal stb qlow qlowb comparator
xdhp dh qhighb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdhn dh qhighb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp dl qlowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdln dl qlowb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_thplocal thplocal vss 5f
cw_thnlocal thnlocal vss 5f
cw_vcm vcm vss 10f
cw_stb stb vss 5f
.ends quantizer

* ota1
.subckt ota1 vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail9 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=3 ad=23.2 as=23.2 pd=160.6 ps=160.6
xsrcp1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp5 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp6 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp7 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp8 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp9 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp10 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasp1 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp2 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp3 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp4 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp5 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp6 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasp1 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp2 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp3 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp4 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp5 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp6 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp sinkp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=8.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
xsrcn1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn2 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn6 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn7 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn8 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn9 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn10 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn1 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn2 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn3 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn4 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn5 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn6 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasn1 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn2 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn3 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn4 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn5 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn6 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn sinkn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=8.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
cw_tail tail vss 5f
cw_foldp foldp vss 5f
cw_foldn foldn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cmc cmc vss 5f
.ends ota1

* cmfb1
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt cmfb1 vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b pre preb
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xr1tp topp vcm p1 p1b vdd vss tgate
xr1tn topn vcm p1 p1b vdd vss tgate
xr1bp botp vcmref p1 p1b vdd vss tgate
xr1bn botn vcmref p1 p1b vdd vss tgate
xr2tp topp outp p2 p2b vdd vss tgate
xr2tn topn outn p2 p2b vdd vss tgate
xr2bp botp cmc p2 p2b vdd vss tgate
xr2bn botn cmc p2 p2b vdd vss tgate
xpop outp vcm pre preb vdd vss tgate
xpon outn vcm pre preb vdd vss tgate
xpoc cmc vcmref pre preb vdd vss tgate
xptp topp vcm pre preb vdd vss tgate
xptn topn vcm pre preb vdd vss tgate
xpbp botp vcmref pre preb vdd vss tgate
xpbn botn vcmref pre preb vdd vss tgate
cw_cmc cmc vss 8f
cw_topp topp vss 2f
cw_topn topn vss 2f
cw_botp botp vss 2f
cw_botn botn vss 2f
.ends cmfb1

* dac
.subckt tgate2 a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate2

.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt dac vdd vss refp refn vcm w2p w2n dh dl p1 p1b p1s1 p1s1b p1s2 p1s2b p2 p2b platep platen
xdhinvp dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhinvn dhb dh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdlinvp dlb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlinvn dlb dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupnandp1 upb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandp2 upb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandp3 upb dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupnandn1 upb p2 upnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupnandn2 upnandm1 dh upnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupnandn3 upnandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandp1 downb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandp2 downb dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandp3 downb dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdownnandn1 downb p2 downnandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandn2 downnandm1 dl downnandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdownnandn3 downnandm2 dhb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandp1 zerob p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandp2 zerob dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandp3 zerob dlb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xzeronandn1 zerob p2 zeronandm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandn2 zeronandm1 dhb zeronandm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xzeronandn3 zeronandm2 dlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupinvp up upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupinvn up upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdowninvp down downb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdowninvn down downb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xzeroinvp zero zerob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xzeroinvn zero zerob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp1 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp2 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp3 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcp4 platep bp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xspup bp refp up upb vdd vss tgate2
xspdown bp refn down downb vdd vss tgate2
xspzero bp vcm zero zerob vdd vss tgate2
xspcm bp vcm p1s1 p1s1b vdd vss tgate2
xspw2 bp w2p p1s2 p1s2b vdd vss tgate2
xcn1 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn3 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn4 platen bn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsnup bn refn up upb vdd vss tgate2
xsndown bn refp down downb vdd vss tgate2
xsnzero bn vcm zero zerob vdd vss tgate2
xsncm bn vcm p1s1 p1s1b vdd vss tgate2
xsnw2 bn w2n p1s2 p1s2b vdd vss tgate2
xcda1 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda2 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda3 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcda4 dummytop dummya sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb1 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb2 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb3 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcdb4 dummytop dummyb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsdarefp dummya refp zero zerob vdd vss tgate2
xsdacm dummya vcm zerob zero vdd vss tgate2
xsdbrefn dummyb refn zero zerob vdd vss tgate2
xsdbcm dummyb vcm zerob zero vdd vss tgate2
xsdtop dummytop vcm p1 p1b vdd vss tgate
cw_platep platep vss 10f
cw_platen platen vss 10f
cw_bp bp vss 10f
cw_bn bn vss 10f
cw_dummya dummya vss 10f
cw_dummyb dummyb vss 10f
cw_zero zero vss 10f
cw_zerob zerob vss 10f
cw_up up vss 5f
cw_upb upb vss 5f
cw_down down vss 5f
cw_downb downb vss 5f
.ends dac

* tgate2
.subckt tgate2 a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends tgate2

* tgate4
.subckt tgate4 a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends tgate4

* tgate
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

* ota2
.subckt ota2 vdd vss inp inn outp outn cmc vbn vbnc vbp vbpc
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsrcp1 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp2 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp3 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp4 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcp5 foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasp1 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp2 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasp3 outp vbpc foldp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasp1 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp2 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasp3 outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp sinkp cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=3 ad=1.28 as=1.28 pd=9.38 ps=9.38
xsrcn1 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn2 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn3 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn4 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsrcn5 foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasn1 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn2 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasn3 outn vbpc foldn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncasn1 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn2 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasn3 outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkn sinkn cmc vss vss sky130_fd_pr__nfet_01v8_lvt w=4.4 l=3 ad=1.28 as=1.28 pd=9.38 ps=9.38
cw_tail tail vss 3f
cw_foldp foldp vss 3f
cw_foldn foldn vss 3f
cw_outp outp vss 5f
cw_outn outn vss 5f
cw_cmc cmc vss 3f
.ends ota2

* cmfb
.subckt tgate a b c cb vdd vss
xmn a c b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tgate

.subckt cmfb vdd vss outp outn vcm vcmref cmc p1 p1b p2 p2b pre preb
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsp topp botp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn topn botn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1tp topp vcm p1 p1b vdd vss tgate
xr1tn topn vcm p1 p1b vdd vss tgate
xr1bp botp vcmref p1 p1b vdd vss tgate
xr1bn botn vcmref p1 p1b vdd vss tgate
xr2tp topp outp p2 p2b vdd vss tgate
xr2tn topn outn p2 p2b vdd vss tgate
xr2bp botp cmc p2 p2b vdd vss tgate
xr2bn botn cmc p2 p2b vdd vss tgate
xpop outp vcm pre preb vdd vss tgate
xpon outn vcm pre preb vdd vss tgate
xpoc cmc vcmref pre preb vdd vss tgate
xptp topp vcm pre preb vdd vss tgate
xptn topn vcm pre preb vdd vss tgate
xpbp botp vcmref pre preb vdd vss tgate
xpbn botn vcmref pre preb vdd vss tgate
cw_cmc cmc vss 3f
cw_topp topp vss 2f
cw_topn topn vss 2f
cw_botp botp vss 2f
cw_botn botn vss 2f
.ends cmfb
