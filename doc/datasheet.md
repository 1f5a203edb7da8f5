# Bacorda datasheet

Bacorda is a 10-bit threshold DAC macro in IHP SG13G2: a 4-bit rppd string with
transmission-gate trees, two 6-bit cap_cmim arrays in ping-pong and a unity-gain folded-cascode
buffer on the 3.3 V rail, with a 5-bit offset trim. Every figure here is from the schematic
(junction areas and estimated wire loads, conv_ctrl in ngspice's d_cosim), from the last full CI
run, which runs `signoff run signoff/bacorda.toml` on a fresh clone. No figure comes from the
model or from an extracted layout, since neither is built yet.

## Operating conditions

| parameter | minimum | typical | maximum |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| VREFL, VREFH | | 0.25 V, 0.85 V | |
| temperature | -40 C | 27 C | 85 C |
| CLK | | 16 MHz | |
| load on VOUT | | 2 pF | |

The corners are tt (tt, 1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, passives wcs)
and ff_hot (ff, 1.32 V, 3.6 V, 85 C, passives bcs).

## Static and dynamic figures

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| error against the line, walking codes | 0.52 LSB | 0.50 LSB | 0.57 LSB | 1 LSB |
| offset at code 0 | 1.60 LSB | 1.62 LSB | 1.57 LSB | |
| gain error | -0.50% | -0.46% | -0.55% | |
| boundary and carry DNL, worst array | 0.008 LSB | 0.003 LSB | 0.023 LSB | 0.5 LSB |
| boundary DNL across arrays | 0.010 LSB | 0.004 LSB | 0.023 LSB | |
| difference between arrays at one code | 0.20 LSB | 0.19 LSB | 0.22 LSB | |
| full-scale settling from the first handover | | 1.08 us | | 1.5 us |
| hold excursion over ten periods | 1.22 LSB | 0.69 LSB | 1.87 LSB | 0.5 LSB, missed |
| net step at the buffer input per handover | 0.22 LSB | 0.14 LSB | 0.27 LSB | |
| buffer phase margin, VIN 0.25 to 0.85 V | 69.0 deg | 70.5 deg | 65.5 deg | 60 deg |
| buffer unity-gain frequency | 4.2 MHz | 4.0 MHz | 4.0 MHz | |
| bias start-up after a 1 us supply ramp | 0.90 us | 1.56 us | 0.97 us | 5 us |
| current from VDD and VDDH at 1 MS/s | 142.9 uA | | | 310 uA |
| current from the references (string and trim divider) | 162.7 uA | | | |

The VDD current (0.9 uA at tt) does not include conv_ctrl, which runs in d_cosim. The hold
excursion is set by the idle array's reset and connect kicking the shared taps, about 1 LSB at
codes 511 to 544 (doc/design_notes.rst).

## Offset and trim

Forty fixed mismatch seeds at each corner, trimmed at 27 C and nominal supplies, then read at
-40 C and 85 C with VDD and VDDH stepped over their ranges. The trim search runs the output path
(string, arrays with their switches, shifters, handover driver, bias, buffer and trim) at code
512, where the trees and bottom plates stand still. The trim step comes from operating points
of the bias, buffer and trim block at +15 and -15 steps, at each temperature and at VDDH 3.0,
3.3 and 3.6 V, in the same sample.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| untrimmed offset, range | -4.16 to 3.43 LSB | -4.04 to 3.43 LSB | -4.31 to 3.44 LSB | |
| untrimmed offset, sigma | 1.68 LSB | 1.66 LSB | 1.69 LSB | 2 LSB (stretch) |
| trimmed offset, worst over temperature and supply | 1.72 LSB | 1.52 LSB | 1.96 LSB | 2 LSB |
| trim step at 27 C | 0.501 to 0.507 mV | 0.499 to 0.505 mV | 0.503 to 0.509 mV | |
| trim step at -40 C | 0.502 to 0.509 mV | 0.500 to 0.507 mV | 0.504 to 0.511 mV | |
| trim step at 85 C | 0.500 to 0.506 mV | 0.498 to 0.504 mV | 0.502 to 0.508 mV | |

The production trim at ss_cold passed all 40 seeds: trimmed offset at most 0.70 LSB, handover
step at most 0.31 LSB, and boundary DNL from block runs of the string and both arrays at most
0.058 LSB. No seed was out of the trim range.

## Plots

![Walking codes against the line at tt](figures/function.png)

![Full-scale step at ss_cold](figures/settle.png)

![Code 511 held at tt](figures/hold.png)

The plots are drawn by tools/plot_figures.py from the run folders of the full CI run.
