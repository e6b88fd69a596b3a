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
cap_mim_m3_1 capacitors and res_high_po resistors. In the benches the controller runs inside ngspice
through d_cosim with Icarus Verilog, and its outputs enter the analog blocks through transistor
gates.

## Results

Every figure below comes from the schematic (no block is drawn yet), from the run named in the
column, made with the configuration signoff/iadc.toml. Rows that are not met, and every part that
is not built yet, stand in signoff/pending, which `signoff run` prints.

Run: `signoff run signoff/iadc.toml` in CI's job on a clean clone, 2026-12-22 (benches conv, ota1_loop,
ota2_loop, integ1_offset). Source: schematic with estimated wire loads.

| row | limit | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|
| bow (conv.bow_pct_fs) | 0.03% FS | 0.0047% | 0.0085% | 0.0078% | yes |
| bow_typical | 0.015% FS at tt | 0.0047% | | | yes |
| function_typical (conv.error_pct_fs) | 0.5% FS at tt | 0.121% | | | yes |
| function | 1.0% FS | 0.121% | 0.039% | 0.152% | yes |
| wake (conv.start_us) | 5 us | 3.71 | 3.71 | 3.71 | yes |
| startup (conv.settle_margin_us) | 0 us at least | -0.46 | -4.47 | -4.47 | no, pending |
| idd_active (conv.idd_active_ua) | 140 uA at tt | 88.5 | 87.8 | 92.6 | yes |
| idd_pd (conv.idd_pd_ua) | 0.5 uA at tt | 0.020 | 0.002 | 3.38 | yes |
| ota1_pm (ota1_loop.pm_deg) | 60 deg | 76.7 | 79.8 | 85.8 | yes, schematic only |
| ota1_cm_pm | 45 deg | 88.5 | 90.6 | 80.5 | yes |
| ota2_pm (ota2_loop.pm_deg) | 60 deg | 74.3 | 76.6 | 74.3 | yes |
| ota2_cm_pm | 45 deg | 87.4 | 86.8 | 86.1 | yes |
| integ1_offset, 30 samples, 3 sigma | 6 mV | 3.79 | | | yes |
| residue_step (conv.residue_codes) | 10 to 16 codes | 13 | 13 | 13 | yes |

The codes of that run, with the ideal code 64512 U / 1.8 beside them (untrimmed, so the gain error of
0.1 to 0.5% shows at ±0.6 V):

| input | ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -0.6 V | -21504 | -21580 | -21529 | -21600 |
| 0 | 0 | 0 | 0 | 0 |
| +0.3 V | 10752 | 10794 | 10770 | 10806 |
| +0.6 V | 21504 | 21582 | 21529 | 21602 |
| +0.36 mV | 12.9 | 13 | 13 | 13 |

The same run printed the sequence figures of its five conversions. The peak |W2'| was 0.54 V (tt),
0.53 V (ss_cold) and 0.56 V (ff_hot), against 0.59 V from the ideal scaling. W1' after the resets of
clocks 1 and 66 was within 0.26 mV of zero at every corner. The drift of W2' over step 2 was 24 mV
(tt), 95 mV (ss_cold) and 23 mV (ff_hot) against the plan's 1 mV, which is open in signoff/pending.
The powered-down current at ff_hot (3.4 uA) is leakage and is held to no row. The ota1_pm row is
required on the extracted layout, which does not exist yet: the figure above is the schematic's.

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, ±0.9 V, linear to ±0.8 V |
| REFP, REFN | in | reference, 1.35 V and 0.45 V; the ladder draws 20 uA between them at all times |
| IBIAS | in | 5 uA bias current into the pin; dumped to VSS while powered down |
| CLK | in | 1 MHz clock, high for sampling |
| PD | in | power-down, high; the first conversion after release is valid |
| CODE[17:0], READY | out | code of the last conversion, two's complement, and its flag |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Using it

`signoff` is a tool this project needs: it runs the benches at the corners of the specification and
judges every figure. A run is signed off only when its last line reads SIGNOFF PASS. Its other
verdicts (OPEN, FAIL) are not a sign-off. The machine also needs ngspice with its d_cosim and
Icarus bridge, Icarus Verilog, make and Python 3; pytest is installed from PyPI by the set-up
target.

Run one conversion of +0.3 V at the typical corner, the first after power-down release (this also
builds the controller):

    make convert

Run the tests, then `signoff run` on the whole configuration:

    make test

One conversion (`make convert`, 114 us of transient, deck benches/convert.sp) took 12 min 15 s on
one thread at tt (runs of the same day on the design just before the wide switch cells and the
20 uA ladder), about three times the plan's budget of 4 min; the same deck took 13 min 31 s at
ss_cold and 13 min 37 s at ff_hot. The CI job above took 65 min on 8 cores, with the five-conversion
bench conv (about 64 min a corner) as its longest run, against an aim of 30 min.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | block subcircuits; integ1, integ2 and modulator are the levels above the leaf cells |
| rtl/ | controller: synchroniser, clock gate, sequencer, accumulators and combiner |
| benches/ | ngspice decks and the measurement of the whole-converter bench |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement, the controller's Icarus self-check, test inputs in tests/cases |
| doc/ | design review and design failures |
