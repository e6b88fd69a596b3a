.subckt ladder refp refn vss vcm vcmi thp thn

* string, 24 segments of about 6 squares with heads: 45 kohm, 20 uA from 0.9 V
* the 11 kohm at vcm lets the tap recover in about 0.4 us from the charge that the floating
* plates return at the first phase after power-down
xr1 refn tap1 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr2 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr3 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr4 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr5 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr6 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr7 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr8 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr9 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr10 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr11 tap10 thn vss sky130_fd_pr__res_high_po w=1 l=4.58
xr12 thn vcm vss sky130_fd_pr__res_high_po w=1 l=4.58
xr13 vcm thp vss sky130_fd_pr__res_high_po w=1 l=4.58
xr14 thp vcmi vss sky130_fd_pr__res_high_po w=1 l=4.58
xr15 vcmi tap15 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr16 tap15 tap16 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr17 tap16 tap17 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr18 tap17 tap18 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr19 tap18 tap19 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr20 tap19 tap20 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr21 tap20 tap21 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr22 tap21 tap22 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr23 tap22 tap23 vss sky130_fd_pr__res_high_po w=1 l=4.58
xr24 tap23 refp vss sky130_fd_pr__res_high_po w=1 l=4.58

* vcm decoupling, 36 pF: the sampling and dac caps return their unbalanced charge here every half clock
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

* vcmi decoupling, 18 pF: amplifier input common-mode charge only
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

* thp decoupling, 9 pF: comparator kick arrives through the quantizer's replica filter
xcthp1 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp2 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp3 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp4 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthp5 thp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* thn decoupling, 9 pF, matches thp
xcthn1 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn2 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn3 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn4 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthn5 thn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring to the other blocks
cw_vcm vcm vss 20f
cw_vcmi vcmi vss 10f
cw_thp thp vss 5f
cw_thn thn vss 5f
.ends
