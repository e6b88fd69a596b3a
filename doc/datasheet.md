# Two-step incremental ADC macro: datasheet

The macro converts a differential voltage of up to ±0.9 V into an 18-bit two's-complement code once
every 98 clocks of a 1 MHz clock (10.2 kS/s). It is a switched-capacitor incremental converter on
SKY130 at 1.8 V: a second-order feed-forward loop runs for 64 clocks, the second integrator then
holds its residue, and the first integrator requantizes that residue as a first-order loop for 32
clocks. The two accumulations combine as CODE = 32 S1 + S2, so one code is 27.9 uV and the ideal
transfer is

    CODE = 64512 U / (2 Vref),   Vref = REFP - REFN = 0.9 V

Every conversion starts from reset, and the first conversion after power-down release is valid once
the reference has settled (see Timing).
Gain error is not trimmed in the macro.

Each figure below names its source: the model (Python, with the parameters of block runs at the
corner), the schematic, or the extracted first integrator (integ1 drawn and extracted, every other
block a schematic with estimated wire loads), and the run that made it.

## Pins

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.9 V, ±0.9 V, linear to ±0.8 V |
| REFP, REFN | in | reference, 1.35 V and 0.45 V |
| IBIAS | in | 5 uA bias current into the pin; dumped to VSS while powered down |
| CLK | in | 1 MHz clock; the macro samples while it is high |
| PD | in | power-down, active high. After power-up it must stay high until REFP and REFN have settled at the pins (see Timing) |
| CODE[17:0] | out | code of the last conversion, two's complement |
| READY | out | high once a code is valid |
| VDD, VSS | supply | 1.7 to 1.9 V |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 1 | | MHz |
| REFP, REFN | | 1.35, 0.45 | | V |
| bias current into IBIAS | | 5 | | uA |
| input common mode | | 0.9 | | V |
| differential input, linear | -0.8 | | 0.8 | V |
| differential input, full scale | -0.9 | | 0.9 | V |

The figures were measured with the bench's sources: the reference through 100 ohm with 100 nF a pin,
the input through 1 kohm with 1 nF a side, the bias current from 10 Mohm with 1 pF, and the clock
through 50 ohm with 5 ns edges. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high R and
C) and ff_hot (1.9 V, 85 C, low R and C).

## Timing

| event | clock | note |
|---|---|---|
| power-down released (PD falls) | | synchronised by two flops on CLK |
| warm-up | 1 clock | phases run with the common-mode presets kept |
| reset | clock 0 | starts 3.01 us after release at every corner (row wake: 5 us) |
| step 1 | clocks 1 to 64 | second-order loop, the input sampled while CLK is high |
| transfer | clock 65 | second integrator holds its residue, first integrator reset |
| step 2 | clocks 66 to 97 | first-order loop on the held residue |
| CODE and READY | rising edge that ends clock 97 | held until the next code; READY stays low from power-down until the first code |

Conversions run back to back, 98 clocks each (10.2 kS/s at 1 MHz). A conversion is the first after
release or any later one; each starts from reset. PD high stops the controller's clock through a
library clock-gating cell, stops the phase generator's clock, cuts the bias branches and presets the
common-mode loops. After power-up, PD must stay high until REFP and REFN have settled at the pins.
A conversion released while the reference still settles, for example a few microseconds after the
supply ramp with 100 ohm and 100 nF a pin, is not valid. While VDD is below REFP the pins are
clamped to VDD through the switches' junctions, so a reference that is up before VDD is pulled down
and settles again after the ramp.

## Transfer, gain and offset

The input is U = V(INP) - V(INN). Ideally CODE = 64512 U / 1.8 V, so +0.6 V gives 21504 and one code
is 27.9 uV. The untrimmed codes of the transistor conversions at each corner (extracted integ1,
clean-clone CI run of commit 91c4c6e, the rebuilt phase generator):

| input | ideal | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| -0.6 V | -21504 | -21440 | -21440 | -21438 |
| 0 | 0 | 36 | 31 | 41 |
| 0.36 mV | 12.9 | 49 | 44 | 54 |
| +0.3 V | 10752 | 10776 | 10765 | 10784 |
| +0.6 V | 21504 | 21508 | 21500 | 21518 |

From the codes at ±0.6 V the untrimmed gain is 0.128 % (tt), 0.158 % (ss_cold) and 0.126 % (ff_hot)
below ideal, and the offset, their midpoint, is 34.5, 29 and 41 codes (0.96, 0.81 and 1.14 mV) at
the input. The code at 0.36 mV less the zero-input code is 13, 12 and 13 codes against 12.9 ideal;
the first step gives S1 = 0 there, so those codes come from the second step alone. The bow (code at
0.3 V against the midpoint of the codes at 0 and 0.6 V) is 3.5, -1 and 2.5 codes.

## Reference

REFP and REFN carry the ladder's current (power-down included) and the DAC's charge,
which the dummy pair keeps the same on every clock, so the reference current does not follow the
signal. The model's block runs measured 21.3 uA (tt), 19.7 uA (ss_cold) and 23.6 uA (ff_hot) in the reference leads at the three corners, so each
ohm of lead resistance lowers the reference seen by the DAC by about 47 (tt), 44 (ss_cold) and 52 (ff_hot) ppm and raises the
gain by as much; this is a gain error and is trimmed with the rest. With 1 kohm in each lead the bow
at tt was 0.0147 % FS (conversion sweep, CI run of commit ca332ac, before the layout change of the
dummy plates), within the 0.03 % FS row, so reference sources up to 1 kohm a pin are allowed for
linearity; the bow with 2 kohm was not run.

## Supply current

| state | analog (conv, tt) | controller (flow, tt library) | total | limit |
|---|---|---|---|---|
| converting | 133.3 uA | 3.54 uA | 136.9 uA | 140 uA |
| powered down | 0.028 uA | 0.100 uA | 0.128 uA | 0.5 uA |

Reference current is not included. Nor is the 5 uA into IBIAS, which keeps flowing from its source
while the macro is powered down and dumps it to VSS. The analog currents come from the conversion
transients (extracted integ1), the controller's from the power report of the routed netlist with the activity of a
gate-level simulation of conversions and of power-down. Powered down, the macro drew 0.008 uA at
ss_cold and 3.54 uA at ff_hot in the same run. The specification bounds the powered-down
current at the typical corner only. At ff_hot it is the subthreshold leakage of the logic's
regular-vt pfets (phase generator 2.2 uA, quantizer 0.67 uA, DAC decoder 0.50 uA, from a run of the
conversion bench held in power-down with each block's supply apart, outside CI, with the phase
generator before its rebuild; the rebuilt one alone draws 2.31 uA there in phases_tran, against
2.68 uA for the old one in the same bench).

## Linearity and noise

The model (model/) takes every parameter from block runs at the corner: capacitor values from the
netlist with the kit's MIM parameters, the extracted couplings into the sampling plates, loop gain
against output level and crossing of both integrators, the comparator threshold, the reference at the
DAC and the input at the sampling caps, the hold bench's step-2 errors, and OTA1's sampled noise from
.noise. Its figures in the clean-clone CI run of commit 91c4c6e:

| figure | tt | ss_cold | ff_hot | note |
|---|---|---|---|---|
| inl_pct_fs (endpoint INL over ±0.8 V, worst of nominal and five seeded mismatch draws) | 0.0073 | 0.0057 | 0.0088 | row inl, at most 0.03 % FS |
| noise_uv (input-referred rms a conversion) | 66.7 | 56.9 | 77.0 | stretch row, at most 40 uV; not met |
| sqnr_db (-3 dBFS, gain and offset fitted out) | 86.5 | 86.9 | 85.7 | stretch row, at least 98 dB; not met |
| peak W1' over ±0.9 V, ±6 mV offset (V) | 0.493 | 0.487 | 0.498 | differential |
| peak W2' (V) | 0.685 | 0.652 | 0.693 | differential |
| peak X | 0.96 | 0.90 | 0.89 | step 2 is stable for X below 1 |
| reference at the DAC (V) | 0.8957 | 0.8961 | 0.8953 | from 0.9 V at the source |
| input at the sampling caps / input at the pins | 0.99775 | 0.99750 | 0.99798 | 1 kohm and 1 nF a side |

The noise figure is an estimate from .noise and kT/C, since ngspice's devices are silent in a
transient. Ideal-input SQNR with three step-2 levels is about 95 dB, so the 98 dB stretch row is out
of reach by design; the model's figure is lower because it also counts the corner's distortion.

## Curves

INL against input at each corner (model, parameters from the block runs of the clean-clone CI run
of commit 91c4c6e):

![INL](inl.png)

Transistor codes less the ideal code at the converted inputs (extracted integ1, same run):

![transfer error](transfer_error.png)

OTA1's differential loop gain in phi2 on the extracted integ1 at tt (ota1_loop, same run):

![OTA1 loop gain](ota1_loop_gain.png)

Output spectrum of the model at -3 dBFS, tt (same parameters):

![spectrum](spectrum.png)

Layout of the first integrator (layout/integ1.tcl; 325.0 um by 287.5 um, 0.093 mm2):

![integ1 layout](integ1_layout.png)

## Specification rows

Every row at every corner, from the clean-clone CI run of commit 91c4c6e, the first with the
rebuilt phase generator ("extracted integ1": the bench
simulated the extracted first integrator with the other blocks as schematics; "model": the model
with that corner's block parameters). A row that is not met stands in signoff/pending with its
reason and the attempts made.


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

## Rows not met

- hold_error and hold_drift: after a step-2 clock with D2 = -1 the DAC plates pull the held residue
  down and OTA2 does not recover within phi1 (9.4, 11.6 and 12.8 mV at the end of phi1 at tt,
  ss_cold and ff_hot, 4.5, 3.9 and 5.5 mV of drift over step 2, clean-clone CI run of 91c4c6e).
  With the phase generator before its rebuild the bench read 9.1 and 6.2 mV at tt and ss_cold and
  1964 mV at ff_hot, where its mode flops fell at an update edge. The model carries the measured
  error, and its INL stays within the row.
- startup: the output common modes settle 2.5 to 5.5 us after the conversion starts, although the
  conversion starts 3.0 us after release and its codes meet the bow rows.
- noise and sqnr (stretch rows): 57 to 77 uV and 85.7 to 86.9 dB.

signoff/pending gives each reason and the attempts made.
