# Two-step incremental ADC macro

A 16-bit-class incremental converter for bridge sensors on SKY130 at 1.8 V. A conversion takes 98
clocks of a 1 MHz clock: one reset clock, 64 clocks of a feed-forward second-order loop, one transfer
clock, and 32 clocks in which the first integrator requantizes the residue held by the second as a
first-order loop. The two accumulations combine as CODE = 32 S1 + S2 into an 18-bit two's-complement
code of 27.9 uV, so the input of ±0.9 V differential (Vref = 0.9 V) spans ±32256 codes. The loop
follows the two-step technique of "A Two-Step Incremental Analog-to-Digital Converter" (C.-H. Chen
et al., section "The proposed two-step incremental ADC"), with an input gain of 1/2 and a residue
path scaled so that no state overloads over the input range.

```
            CLK  PD                                  controller (rtl/, SystemVerilog)
             |   |                     rst/hold/step2/pre (next clock)   ^ DH DL   | CODE, READY
             v   v                                   |                   |         v
          +---------+  phases, modes  +--------------+-------------------+------+
 IBIAS -->|  bias   |---------------->|  phases: non-overlap, re-timed modes    |
          +---------+                 +-----------------------------------------+
 REFP --->| ladder  |  VCM VCMI VCMREF THP THN
 REFN --->+---------+
               |
 INP ----+-> integ1 ------ W1' ------> integ2 ------ W2' --+
 INN ----+   ota1, cmfb1, Cs1, Cdac1    ota2, cmfb, Cs2,    |
         |   (dac with dummy pair),     Ci2, hold           |
         |   Ci1, input multiplexer  <---- W2' in step 2 ---+
         |        ^                         |
         |        | D                       |
         +---> quantizer: 1:8:3 (step 1), 0:4:3 (step 2), two StrongARM comparators --> DH DL
```

The whole circuit is hand-written SPICE in spice/, one block a file, from the kit's 1.8 V MOSFETs,
cap_mim_m3_1 capacitors and res_high_po resistors. The first integrator (integ1 with its amplifier,
common-mode loop, DAC and switches) is drawn by layout/integ1.tcl from the kit's device generators in
Magic, and every bench simulates its extracted netlist; the other blocks are simulated from their
schematics with estimated wire loads. In the benches the controller runs inside ngspice through
d_cosim with Icarus Verilog, and its outputs enter the analog blocks through transistor gates.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, operating conditions, timing,
every row of the specification at every corner with its source and run, and the main curves.

![integ1 layout](doc/integ1_layout.png)

The layout is 325.0 um by 287.5 um (0.093 mm2; integ1.area_um2 = 93443 in the integ1 sign-off of the CI run of commit 6b3b54a): transistor rows on the left, the common-centroid
array of 1 pF units on the right (Ci1, Cs1, Cdac1 and the DAC's dummy pair for both sides in a 6 by 6
core inside a ring of 28 grounded dummies), with the common-mode feedback caps below it. The picture
is made by layout/png.py (`make png`) from the GDS that `make layout` builds.

## Results

Figures from the clean-clone CI run of commit 91c4c6e (`.ci/run` on a fresh clone with an empty
HOME, timed on an otherwise idle machine with 8 cores: exit 0, 44.6 min), the first with the
rebuilt phase generator; each cell is the worst of that corner's runs. All three planted faults
were caught, and the first integrator's and the phase generator's configurations signed off
(SIGNOFF PASS); the macro's configuration is open on the three rows that stand in signoff/pending
(hold_error, hold_drift, startup). The fifteen codes against those of commit 9eafdfb, whose circuits
had the old phase generator (the same five inputs, same run conditions):

| input | tt | ss_cold | ff_hot |
|---|---|---|---|
| -0.6 V | -21440 (-21442) | -21440 (-21441) | -21438 (-21436) |
| 0 | 36 (36) | 31 (31) | 41 (41) |
| 0.36 mV | 49 (49) | 44 (43) | 54 (54) |
| +0.3 V | 10776 (10777) | 10765 (10764) | 10784 (10782) |
| +0.6 V | 21508 (21511) | 21500 (21499) | 21518 (21518) |

No code moved by more than 3, and every binding row that was met stays met. The hold bench at
ff_hot, where the old mode flops had fallen (1964 mV), now reads 12.8 mV, a figure of the hold
error itself, as 9.4 and 11.6 mV at tt and ss_cold (9.1 and 6.2 mV with the old phase generator,
whose different gaps moved the ss_cold figure). "extracted integ1" means the
bench simulated the extracted first integrator with the other blocks as schematics; "model" rows
come from the model with that corner's block parameters; the logic and flow rows from the controller
in Icarus and from its routed netlist. integ1_offset reads "no value" because its figure comes from
a sampled run that the table's reader does not parse; the row itself passed. The same tables are in
the datasheet.

<!-- results: written by doc/results.py from the run folders; do not edit by hand -->
iadc (signoff/iadc.toml), verdict OPEN:

| row | limit | source | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|
| residue_step | 10 to 16 codes | extracted integ1 | 13 | 13 | 13 | pass |
| hold_error | at most 1 mV | extracted integ1 | 9.381 | 11.57 | 12.76 | fail |
| hold_drift | at most 1 mV | extracted integ1 | 4.545 | 3.924 | 5.53 | fail |
| ota1_saturation | at least 50 mV | extracted integ1 | 108.8 | 142.5 | 57.92 | pass |
| ota1_loop_gain | at least 64.8 dB | extracted integ1 | 70.89 | 71.34 | 68.48 | pass |
| ota1_crossing | at least 4.3 MHz | extracted integ1 | 4.921 | 5.969 | 4.707 | pass |
| ota1_gain_swing | at least 70 dB | extracted integ1 | 71.86 | 70.43 | 71.71 | pass |
| ota2_saturation | at least 50 mV | extracted integ1 | 109.8 | 107.2 | 56.55 | pass |
| ota2_loop_gain | at least 45.9 dB | extracted integ1 | 61.17 | 61.78 | 58.34 | pass |
| ota2_gain | at least 55 dB | extracted integ1 | 74.63 | 74.51 | 71.61 | pass |
| ota2_crossing | at least 1.9 MHz | extracted integ1 | 2.585 | 2.909 | 2.412 | pass |
| quantizer_decisions | at most 0 decisions | schematic | 0 | 0 | 0 | pass |
| inl_typical | at most 0.03 % FS | model, from blocks with extracted integ1 | 0.007315 |  |  | pass |
| bow | at most 0.03 % FS | extracted integ1 | 0.0062 | 0.0007751 | 0.006975 | pass |
| bow_typical | at most 0.015 % FS | extracted integ1 | 0.0062 |  |  | pass |
| wake | at most 5 us | extracted integ1 | 3.011 | 3.016 | 3.009 | pass |
| ota1_pm | at least 60 deg | extracted integ1 | 69.92 | 73.88 | 68.23 | pass |
| integ1_offset | -6 to 6 mV | extracted integ1 | no value | no value | no value | pass |
| inl | at most 0.03 % FS | model, from blocks with extracted integ1 | 0.007315 | 0.005693 | 0.008805 | pass |
| idd_active | at most 140 uA | extracted integ1 | 133.3 |  |  | pass |
| idd_pd | at most 0.5 uA | extracted integ1 | 0.02817 |  |  | pass |
| idd_active_logic | at most 140 uA | routed controller | 3.54 |  |  | pass |
| idd_pd_logic | at most 0.5 uA | routed controller | 0.1001 |  |  | pass |
| noise | at most 40 uV | model, from blocks with extracted integ1 | 66.75 | 56.91 | 76.95 | not judged |
| sqnr | at least 98 dB | model, from blocks with extracted integ1 | 86.46 | 86.94 | 85.74 | not judged |
| function_typical | at most 0.5 % FS | extracted integ1 | 0.09921 |  |  | pass |
| function | at most 1 % FS | extracted integ1 | 0.09921 | 0.09921 | 0.1023 | pass |
| ota1_cm_pm | at least 45 deg | extracted integ1 | 89.13 | 91.24 | 88.26 | pass |
| ota2_pm | at least 60 deg | extracted integ1 | 63.24 | 66.35 | 62.58 | pass |
| ota2_cm_pm | at least 45 deg | extracted integ1 | 87.08 | 86.02 | 87.3 | pass |
| startup | at least 0 us | extracted integ1 | -5.456 | -5.457 | -2.47 | fail |
| agree | at most 0.05 % FS | model and extracted integ1 | 0.01085 |  |  | pass |
| logic_bench | at most 0 | controller RTL in Icarus | 0 |  |  | pass |
| logic_reset | at most 0 | controller RTL in Icarus | 0 |  |  | pass |
| flow_violations | at most 0 | routed controller | 0 |  |  | pass |
| flow_setup | at least 0 ns | routed controller | 438.4 |  |  | pass |
| flow_hold | at least 0 ns | routed controller | 0.2743 |  |  | pass |

integ1 (signoff/integ1.toml), verdict PASS:

| row | limit | source | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|---|
| ota1_saturation | at least 50 mV | extracted integ1 | 108.8 | 142.5 | 57.92 | pass |
| ota1_loop_gain | at least 64.8 dB | extracted integ1 | 70.89 | 71.34 | 68.48 | pass |
| ota1_pm | at least 60 deg | extracted integ1 | 69.92 | 73.88 | 68.23 | pass |

phases (signoff/phases.toml), verdict PASS:

| row | limit | source | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc | verdict |
|---|---|---|---|---|---|---|---|---|
| phases_gap | at least 2 ns | schematic | 11.87 | 17.92 | 8.93 | 10.78 | 15.55 | pass |
| phases_early | at least 2 ns | schematic | 4.055 | 6.04 | 2.834 | 3.84 | 4.884 | pass |
| phases_extension | at least 15 ns | schematic | 29.66 | 40.87 | 23.23 | 24.71 | 39.38 | pass |
| phases_strobe_lead | at least 0 ns | schematic | 542.3 | 560 | 532.2 | 536.7 | 554.8 | pass |
| phases_capture | at least 0 ns | schematic | 42.64 | 60.73 | 32.72 | 37.23 | 55.15 | not judged |
| phases_capture_max | at most 500 ns | schematic | 43.13 | 60.88 | 32.88 | 37.38 | 55.84 | not judged |
| phases_edge | at most 2 ns | schematic | 1.338 | 1.804 | 1.139 | 1.454 | 1.362 | pass |
| phases_mode_after_p2 | at least 0 ns | schematic | 4.985 | 7.202 | 4.087 | 5.169 | 6.282 | pass |
| phases_mode_before_p1 | at least 0 ns | schematic | 6.547 | 10.43 | 4.667 | 5.65 | 9.199 | pass |
| phases_mode_edges | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 | pass |
| phases_modes | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 | pass |
| phases_power_down | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 | pass |
| phases_release | at least 1 | schematic | 1 | 1 | 1 | 1 | 1 | pass |
| phases_mode_flips | at most 0 flips | schematic | 0 | 0 | 0 | 0 | 0 | pass |
| phases_mode_flips_trap | at most 0 flips | schematic | 0 | 0 | 0 | 0 | 0 | pass |
| phases_flips_clocks | at least 100 clocks | schematic | 108 | 108 | 108 | 108 | 108 | pass |
| phases_flips_trap_clocks | at least 100 clocks | schematic | 108 | 108 | 108 | 108 | 108 | pass |
| phases_flop_clock_gap | at least 0 ns | schematic | 23.05 | 30.97 | 17.73 | 17.74 | 30.52 | pass |
| phases_flop_clock_overlap | at most 0 ns | schematic | 0 | 0 | 0 | 0 | 0 | pass |

<!-- end of results -->

## Sweeps outside CI

These runs are too long for CI and are make targets; their last results are recorded here, failures
too. Neither sweep has been run in its present configuration yet: the figures below come from
earlier CI runs in which the same benches still ran inside CI, on the circuits of those commits,
before the dummy plates of the first integrator's layout were moved away from the sampling top
plates (design failures, "Model gain and the zero-input code"). That change moved the codes near
0 V by up to 58 codes (zero input at tt: 94 in the CI run of acb21e8, 36 in the CI run of 9a805a6),
and the larger first amplifier came after it, so the conversion sweep's figures are those of the
earlier design.

Conversion sweep (sweeps/conversions.toml, `make sweeps`), extracted integ1, from the CI run of
commit ca332ac (`.ci/run` on a clean clone), where conv converted these inputs with the others:

| row | limit | tt | ss_cold | ff_hot | verdict |
|---|---|---|---|---|---|
| function_range (codes at -0.8 and 0.8 V) | at most 1 % FS | 0.1628 (-28567, 28671) | 0.1814 (-28555, 28659) | 0.1659 (-28565, 28718) | pass |
| w2_swing (peak W2' over the seven conversions from -0.8 to 0.8 V) | at most 0.7 V | 0.5276 | 0.5161 | 0.5419 | pass |
| bow_reference_leads (1 kohm leads; codes 96, 11251, 22425) | at most 0.03 % FS | 0.01473 | not run | not run | pass |

Crossings sweep (sweeps/crossings.toml, `make crossings`), worst of the four supply and
temperature crossings at each corner. The loop-gain rows come from a run of the sweep's two loop
benches on the design of commit 6b3b54a (schematic integ1, a single `signoff sim` outside CI). The
hold rows come from the CI run of commit 2747884, when the sweep still ran in CI; at tt its worst,
111 mV, was the crossing at 1.7 V, -40 C, where the earlier mode flops flipped, and a single run of
that crossing with the flops of commit 6b3b54a read 7.66 mV (error) and 4.23 mV (drift). The hold bench has
not been run at the other crossings on the present design.

| row | limit | tt | ss_highrc | ff_lowrc | ss_lowrc | ff_highrc | verdict |
|---|---|---|---|---|---|---|---|
| hold_error | at most 1 mV | 111.1 | 16.23 | 9.344 | 7.687 | 21.52 | fail |
| hold_drift | at most 1 mV | 108.6 | 3.51 | 6.038 | 5.895 | 15.63 | fail |
| ota1_sat | at least 50 mV | 90.69 | 118.2 | 58.01 | 32.5 | 149.6 | fail |
| ota1_gain (loop gain) | at least 64.8 dB | 69.87 | 70.89 | 68.01 | 66.47 | 71 | pass |
| ota1_crossing | at least 4.3 MHz | 5.123 | 4.619 | 5.722 | 5.719 | 4.621 | pass |
| ota1_gain_swing | at least 70 dB | 53.76 | 54.23 | 53.09 | 53.97 | 53.13 | fail |
| ota1_pm | at least 60 deg | 69.45 | 71.52 | 67.48 | 68.54 | 70.35 | pass |
| ota1_cm_pm | at least 45 deg | 88.59 | 89.26 | 87.96 | 88.43 | 88.18 | pass |
| ota2_sat | at least 50 mV | 88.78 | 107.2 | 56.55 | 28.64 | 116.9 | fail |
| ota2_gain (loop gain) | at least 45.9 dB | 58.98 | 60.5 | 56.67 | 55.32 | 60.34 | pass |
| ota2_amp_gain | at least 55 dB | 72.42 | 73.46 | 70.37 | 68.1 | 73.81 | pass |
| ota2_crossing | at least 1.9 MHz | 2.579 | 2.431 | 2.736 | 2.73 | 2.436 | pass |
| ota2_pm | at least 60 deg | 61.64 | 63.18 | 60.37 | 62.23 | 61.21 | pass |
| ota2_cm_pm | at least 45 deg | 86.17 | 85.73 | 86.3 | 86.61 | 85.64 | pass |

ota1_gain_swing fails at 1.7 V, 85 C at every corner (53 to 54 dB), where the pmos sources and
cascodes share too little headroom. The sinks' margin at ss_lowrc, 85 C comes from the bias lift
resistors at their low corner. With those resistors at l=42 the same benches gave 66.3 and 63.1 mV
there, a change that is not in the design yet (doc/design_failures.rst). The block benches of the
sweep (comparator, bias, ladder, phase generator, switch) passed at ss_lowrc and ff_highrc in the CI
run of commit 2747884 and have not been run since in this sweep; the phase generator's timing
bench now runs in CI at tt, ss_cold, ff_hot, ss_lowrc and ff_highrc in its own configuration (the
table above). Every failure stands in signoff/pending.


## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, ±0.9 V, linear to ±0.8 V |
| REFP, REFN | in | reference, 1.35 V and 0.45 V; the ladder and DAC draw 21.3 uA between them at tt (model bench's block run, CI run of 9a805a6), power-down included for the ladder |
| IBIAS | in | 5 uA bias current into the pin; dumped to VSS while powered down |
| CLK | in | 1 MHz clock, high for sampling |
| PD | in | power-down, high. After power-up it must stay high until REFP and REFN have settled at the pins, and the first conversion after release is then valid |
| CODE[17:0], READY | out | code of the last conversion, two's complement, and its flag |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Using it

`signoff` is a tool this project needs: it runs the benches at the corners of the specification and
judges every figure. A run is signed off only when its last line reads SIGNOFF PASS. Its other
verdicts (OPEN, FAIL) are not a sign-off. The machine also needs ngspice with its d_cosim and
Icarus bridge, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow scripts in
$FLOW_HOME, the kit in $PDK_ROOT, make and Python 3; pytest and NumPy are installed from PyPI by the
set-up target, and matplotlib by `make datasheet`.

Run one conversion of +0.3 V at the typical corner, the first after a long power-down (this also
builds the controller and the first integrator's layout):

    make convert

Run the tests, then `signoff run` on each configuration in signoff/ (the whole macro's, the first
integrator's and the phase generator's), and print signoff/pending, the list of what is not met or
not built yet:

    make test

The short benches at the crossings of the supply and temperature ranges (each corner's passives,
and the passives at the other end from the transistors) are a sweep outside CI, as the
specification's sign-off section asks: `make crossings` runs sweeps/crossings.toml, and its last
run is recorded below. The conversions too long for CI, at the ends of the range (±0.8 V) and with
1 kohm reference leads, are the sweep sweeps/conversions.toml, run by `make sweeps` and recorded
below too.

The model (model/) steps the loop's equations clock by clock in volts at the integrator outputs
and combines its decisions as the controller does. `make model CORNER=ss_cold` runs its bench at
one corner: the loop and amplifier benches, the comparator bench, a short run of the hold bench and
a noise run, all through the corner's netlist, give its parameters, and the bench prints the INL
over ±0.8 V, the noise and SQNR estimates and the peak states. `make agree` runs the conversion
bench at tt, where the model's own block runs go beside the five conversions and the model's codes
at -0.6, 0 and 0.6 V are compared with the transistors' (row agree). `make logic`
runs the controller against the model in Icarus, and `make flow` takes it through the stock
OpenROAD flow. `make datasheet` redraws the datasheet's curves from the run folders of the last
`make test`.

`make layout` builds build/gds/integ1.gds, which `make test` needs before `signoff run` because
signoff builds nothing. `make results` writes the results table below from the run folders of the
last `make test`.

Every conversion is its own one-thread ngspice run, started by benches/conv_run.py in its own folder,
because the controller's co-simulation does not restart on a second transient in one session. Each
starts powered down with the nodes that still float there at a rail and releases power-down 1 ns
before a rising clock edge, and its log ends with ngspice's own statistics (`rusage all`: time
points, rejected points, iterations); the bench prints each conversion's CPU time and the largest
(cpu_max_s). The shared bench conditions (sources and their impedances, clock, controller bridges)
are in benches/macro_conditions.inc.

signoff counts a command bench as one job however many simulations it starts, so the conversions and
the model's block runs each take a slot of a pool as large as the machine's cores before they start
(benches/slots.py, lock files in /tmp/iadc-ngspice-slots that every copy of the project shares); a
slot is also withheld while the machine already runs as many ngspice processes as it has cores,
which counts the decks that signoff starts itself. Conversions queue ahead of block runs, so the
longest runs start first and the block runs fill the cores around them. `make signoff` runs the
first integrator's configuration and then the phase generator's beside the macro's, one job at a
time. The same targets run on 2 cores and on 8.

The phase generator's own configuration (signoff/phases.toml) runs its timing bench (phases_tran)
and the mode-flips bench at tt, ss_cold, ff_hot and at the two crossings where the passives sit
opposite the transistors, since its delays follow the resistor and capacitor corner. The mode-flips
bench (benches/phases_flips.sp under gear, benches/phases_flips_trap.sp under the trapezoid) runs
the block alone over 108 judged clocks of every mode change of a conversion and two power-down
cycles, with the conversion bench's step limits, and counts each mode level that leaves the
controller's level between two updates; its measurement (benches/phases_flips_meas.inc) stops the
deck with an error when a node or a measure is missing, and tests/test_phases_flips.py holds it to
stub decks in tests/cases/.

Run time: one conversion of 0 V at tt, on one thread with nothing else running, took 802 s of CPU
with the phase generator of commit 9eafdfb and 695 s with the rebuilt one, timed one after the other
on the same machine (convert bench at 0 V outside CI, 2026-12-25; code 36 in both), 0.87 of it
against the bar of 0.6. The time points hardly moved (73750 and 72892 accepted, 29419 and 28936
rejected), so the old slow stages were not what set the solver's steps, and the saving is the 150
devices fewer (design failures, "Phase generator rebuilt"). The clean-clone CI run of commit 91c4c6e
on 8 cores exited 0 in 44.6 min of wall and 297 min of CPU, with at most 9 ngspice processes at once
and largest process 0.75 GB; its fifteen conversions took 662 to 805 s of CPU each beside the rest
(953 to 1587 s in the runs of commits ff62ec4 and 46cf22b, with the old phase generator, which took
56.6 and 70.3 min and 399 and 488 min of CPU). The macro's specification rows took 41.2 min and
their planted faults 3.4 min after them; the conversion bench took 27.9 to 41.1 min a corner, waits
for slots included, the model bench 19.6 to 23.1 min and the hold bench 5.2 to 5.6 min, and the
phase generator's benches at most 3.9 min. On a loaded machine (clean-clone runs of commit cd2cca8,
2026-12-26) a conversion's run took 2493 to 2716 s by ngspice's own clock, and the conversion and
model benches reached their time-outs of 62 and 35 min at every corner. The time-outs are now 105
min for the conversion and model benches, whose block runs wait for slots behind the conversions, 30
for the hold bench and 20 for the phase generator's, so that a slow machine can finish while a
stalled run still fails with its name inside the landing's limit, planted faults included. The
clean-clone run of commit f764249 on this machine exited 0 in 73.3 min of wall and 424 min of CPU,
with the 95 min time-outs of that commit, its conversions 969 to 1171 s of CPU each. The model's
block runs at tt are made once in a sign-off run and shared by the model bench and the conversion
bench's agreement (build/block-runs, emptied by `make signoff`). A run on 2 cores would need at
least 148 min, past the landing's 120, and CI stays above the plan's 200 min of CPU and the
specification's aim of 30 minutes on 8 cores: conversion_time stays in signoff/pending with these
figures.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | block subcircuits; integ1, integ2 and modulator are the levels above the leaf cells |
| layout/ | the first integrator's Magic script and the script of its picture |
| rtl/ | controller: synchroniser, clock gate, sequencer, accumulators and combiner |
| benches/ | ngspice decks, the bench conditions of the whole macro, the conversion runner with its measurement, and the machine's pool of simulation slots |
| signoff/ | configuration, the locked limits and the pending list |
| sweeps/ | the configuration of the sweep at the crossings of the supply and temperature ranges, run outside CI |
| model/ | the Python model: loop equations, mode table, digital combination, and its parameters from block runs |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| tests/ | unit tests of the model, the measurements, the conversion runner, the slot pool and the logic bench, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its curves, design review and design failures |
