# Bacorda datasheet

Bacorda is a 10-bit threshold DAC macro in IHP SG13G2: a 4-bit rppd string with
transmission-gate trees, two 6-bit cap_cmim arrays in ping-pong and a unity-gain folded-cascode
buffer on the 3.3 V rail, with a 5-bit offset trim. Every figure here is from the last full CI
run, which runs `signoff run` on signoff/bacorda.toml and signoff/cdac_pair.toml on a fresh clone.
cdac_pair, both arrays with their switches, is drawn in Magic and every bench runs the netlist
extracted from it; the other blocks are schematics with junction areas and estimated wire loads,
and conv_ctrl runs in ngspice's d_cosim. No figure comes from the model, which is not built yet.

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
| error against the line, walking codes | 0.067 LSB | 0.093 LSB | 0.076 LSB | 1 LSB |
| offset at code 0 | 4.28 LSB | 4.08 LSB | 4.61 LSB | |
| gain error | -1.03% | -0.94% | -1.15% | |
| boundary and carry DNL, worst array (whole circuit) | 0.023 LSB | 0.063 LSB | 0.096 LSB | 0.5 LSB |
| boundary DNL across arrays | 0.025 LSB | 0.064 LSB | 0.095 LSB | |
| difference between arrays at one code | 0.056 LSB | 0.071 LSB | 0.014 LSB | |
| carry DNL of cdac_pair alone, segments 0, 7 and 15 | 0.020 LSB | 0.018 LSB | 0.022 LSB | 0.5 LSB |
| full-scale settling from the first handover | | 1.07 us | | 1.5 us |
| shift of the held output while the idle array takes a full-scale code | | 0.10 LSB | | |
| hold excursion over ten periods, worst code | 0.31 LSB | 0.22 LSB | 0.42 LSB | 0.5 LSB |
| hold excursion at code 511 | 0.31 LSB | 0.20 LSB | 0.42 LSB | |
| hold excursion at codes 0, 43, 981 and 1023, worst | 0.23 LSB | 0.22 LSB | 0.22 LSB | 0.5 LSB |
| hold excursion at code 512 after the idle array's s2 and s7 edges | 0.033, 0.034 LSB | 0.023, 0.024 LSB | 0.044, 0.044 LSB | |
| step at the buffer input per handover, to a and to b | 0.057, 0.007 LSB | 0.071, 0.011 LSB | 0.016, 0.017 LSB | |
| hold at VDD 1.08 V, VDDH 3.6 V, -40 C (ss) | | 0.16 LSB | | 0.5 LSB |
| buffer phase margin, VIN 0.25 to 0.85 V | 70.5 deg | 71.8 deg | 68.0 deg | 60 deg |
| buffer unity-gain frequency | 5.0 MHz | 4.3 MHz | 5.9 MHz | |
| bias start-up: 1 us ramp, 1 ms ramp, stopped bias | 0.90, 0, 1.11 us | 1.05, 0, 1.11 us | 0.71, 0, 1.01 us | 5 us |
| current from VDD and VDDH at 1 MS/s | 144.5 uA | | | 310 uA |
| current from the references (string and trim divider) | 313.3 uA | | | |

The VDD current does not include conv_ctrl, which runs in d_cosim. A start-up figure of 0 means
that the bias was running by the time VDDH reached 3.0 V. The start-up figures come from
`signoff sim signoff/bacorda.toml startup` run after the full CI run, once the bench's block runs
took trtol 1 (at the default a 1 ms ramp at VDD 1.08 V, VDDH 3.6 V, -40 C stopped on a time step
too small); the full CI run gave the same figures but 1.10 us for the stopped bias at ss_cold. The hold row is set at code 511, where
the idle array's own parasitics move by a segment at its reset and the charge reaches the taps
that the active array shares, and at every code by what is left of the handover
(doc/design_notes.rst, kick of the idle array).

## Offset and trim

Forty fixed mismatch seeds at each corner, trimmed at 27 C and nominal supplies, then read at
27 C, -40 C and 85 C with both rails at their minimum and at their maximum. The trim search runs
the output path (string, arrays with their switches, shifters, handover driver, bias, buffer and
trim) at code 512, where the trees and bottom plates stand still; after each supply step it reads
the array that took its charge at the new supplies. The trim step comes from operating points of
the bias, buffer and trim block at +15 and -15 steps, at each temperature, in the same sample.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| untrimmed offset, range | -6.02 to 5.34 LSB | -5.88 to 5.36 LSB | -6.19 to 5.32 LSB | |
| untrimmed offset, sigma | 2.30 LSB | 2.28 LSB | 2.33 LSB | 2 LSB (stretch, missed) |
| trimmed offset, worst over temperature and supply | 0.95 LSB | 0.90 LSB | 0.82 LSB | 2 LSB |
| trim step at 27 C | 0.501 to 0.506 mV | 0.499 to 0.504 mV | 0.503 to 0.508 mV | |
| trim step at -40 C | 0.502 to 0.507 mV | 0.500 to 0.506 mV | 0.504 to 0.509 mV | |
| trim step at 85 C | 0.500 to 0.505 mV | 0.498 to 0.503 mV | 0.502 to 0.506 mV | |

The production trim at ss_cold passed all 40 seeds: trimmed offset at most 0.43 LSB, handover
step at most 0.08 LSB, and boundary DNL from block runs of the string and both arrays at most
0.065 LSB. No seed was out of the trim range.

## Drawn core

cdac_pair is 199.9 um by 157.3 um (31,436 um2). Each array's 64 units sit in two blocks of an
A, B, B, A arrangement, symmetric under a half turn, inside a ring of dummy units, with grounded
dummy columns and TopMetal1 shields between the blocks. The extraction gives 43.1 and 43.5 fF of
wiring on the two top plates, 0.005 fF between them and 0.09 fF from VIN to each. It passes the
kit's DRC and matches its schematic in LVS, and the project's script (`make rules`) measures LU.b
(worst distance to a substrate tie 8.9 um) and finds no wide-metal spacing violation. The script
checks every point of an N+ area, where the kit's deck fails only an area lying wholly beyond
20 um, and it checks the space between two wide lines, which the kit's deck passed at 0.23 um on
Metal2 in the script's own test layouts.

![cdac_pair in Magic](figures/cdac_pair_layout.png)

## Plots

![Walking codes against the line at tt](figures/function.png)

![Full-scale step at ss_cold](figures/settle.png)

![Code 511 held at tt](figures/hold.png)

The plots are drawn by `make figures` (tools/plot_figures.py) from the run folders of the full CI
run.
