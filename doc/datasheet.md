# Bacorda datasheet

Bacorda is a 10-bit threshold DAC hard macro in IHP SG13G2 that sets the decision threshold of an
optical receiver's limiting amplifier. A 16-segment rppd string with transmission-gate trees picks
a segment of 37.5 mV, and a 6-bit binary-weighted cap_cmim array divides it into 64 steps of
0.586 mV. Two identical arrays work in ping-pong: while one drives the buffer, the other is reset
to the new segment base and connected to the new code, and they swap at the start of every
conversion period, so the threshold never collapses. A unity-gain folded-cascode buffer on the
3.3 V rail drives the 2 pF slicer input, with a 5-bit sign-magnitude offset trim of 0.5 mV a
step. A beta-multiplier bias and the SystemVerilog conversion control complete the macro.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core: conversion control, drivers, switch trees, bottom-plate switches |
| VDDH | supply | 3.0 to 3.6 V | buffer, bias, trim, level shifters, handover driver |
| VSS | ground | | the one ground and substrate tie |
| VREFH, VREFL | analog in | 0.85 V, 0.25 V | ends of the fine and coarse strings and of the trim divider, from the chip's reference (see reference requirement) |
| CLK | in | VDD | 16 MHz, 16 states a conversion period |
| RST_N | in | VDD | asynchronous reset, low active |
| CODE[9:0] | in | VDD | threshold code, captured on the rising CLK edge that ends the SYNC-high cycle |
| TRIM[4:0] | in | VDD | static offset trim; TRIM[4] set raises VOUT by TRIM[3:0] steps of 0.5 mV |
| SYNC | out | VDD | high for the CLK cycle that ends with the capture of CODE |
| VOUT | analog out | VDDH | threshold, 0.25 to 0.85 V, into 2 pF |

## Conversion period and timing

A conversion period is 16 CLK cycles (1 us at 16 MHz). SYNC is high in state s0. CODE must be
valid around the rising CLK edge that ends s0, where it is captured; the segment goes to the
idle array on that edge and the six bits during the period. The table gives the idle array's
sequence; the other array drives the buffer with its switches still.

| state | idle array |
|---|---|
| s0 | the select toggles: the array prepared in the last period takes the buffer, the one that drove it becomes idle; break before make within 1 ns on the VDDH side |
| s1 | pre rises: the idle array's buses leave the fine tree for the coarse tree; bits on hi leave hi; its fine tree and the coarse tree move to the new segment |
| s2 to s6 | top plate reset onto lo through the hv switch; every bottom plate on lo, at the coarse tap |
| s7 | top-plate reset opens alone |
| s8 | bits that are 1 leave lo |
| s9, s10 | those bits on hi, at the coarse tap above |
| s11 to s15 | pre falls: both buses return to the fine tree, which supplies only the residual |

A bit whose switch need not change stays where it is. The idle array takes its reset, the
release of its top plate and its connect from a private coarse string (ref_coarse, 32 kOhm)
through one coarse tree that follows the idle array's segment, so the fine string (ref_string,
8 kOhm), which both arrays share, supplies only what is left after s11: the coarse string's
mismatch and incomplete settling, and the bus mux's own charge. A code captured in period n reaches VOUT at
the start of period n+1; the buffer node keeps a share of the last code through its own
capacitance (about 27 fF at 10 kHz beside the array's 3.7 to 4.4 pF), so the output is settled from the
start of period n+2, when the second array carries the code. While RST_N is low both arrays are
reset on VREFL and array a drives the buffer, so VOUT rests at VREFL; the first edge after
release starts a period in s0. conv_ctrl has no reset synchronizer: the chip's logic must release
RST_N in step with CLK, and the flow times RST_N as an input on that clock.

## Operating conditions

| parameter | minimum | typical | maximum |
|---|---|---|---|
| VDD | 1.08 V | 1.2 V | 1.32 V |
| VDDH | 3.0 V | 3.3 V | 3.6 V |
| VREFL, VREFH | | 0.25 V, 0.85 V, 10 Ohm each | |
| temperature | -40 C | 27 C | 85 C |
| CLK | | 16 MHz | |
| load on VOUT | | 2 pF | |

The corners are tt (tt, 1.2 V, 3.3 V, 27 C), ss_cold (ss, 1.08 V, 3.0 V, -40 C, passives wcs)
and ff_hot (ff, 1.32 V, 3.6 V, 85 C, passives bcs).

## Figures against the specification

Every figure below comes from the full CI run of commit 6f15b86 (fresh clone, empty HOME, 8 cores), which ended SIGNOFF PASS on both configurations. *Extracted* means the bench ran the netlist extracted from
the drawn cdac_pair with every other block on its schematic (junction areas and estimated wire
loads); *schematic* means no drawn block is in the bench; *model* means the real-number model. The
whole-circuit function and start-up benches co-simulate conv_ctrl in ngspice's d_cosim; the
other clocked benches drive the analog core with conv_ctrl's lines from an Icarus run of its RTL
under the bench's own clock, reset and code. Margin is the share of the limit left.

| row | figure | limit | tt / ss_cold / ff_hot | worst margin | from |
|---|---|---|---|---|---|
| function_tt, function | worst error against the line through codes 0 and 1023, walking codes | at most 1 LSB | 0.071 / 0.094 / 0.134 LSB | 87% | extracted, whole circuit with co-simulated logic |
| dnl_boundary | worst DNL over the boundaries up to code 496 and the carries of segment 7, each array | within 0.5 LSB | 0.023 / 0.064 / 0.105 LSB | 79% | extracted |
| dnl_boundary_upper (project) | the same over the boundaries from code 512 up | within 0.5 LSB | 0.014 / 0.064 / 0.092 LSB | 82% | extracted |
| dnl_carry (cdac_pair) | worst DNL at the carries of segments 0, 7 and 15, each array | within 0.5 LSB | 0.019 / 0.018 / 0.021 LSB | 96% | extracted, cdac_pair alone |
| settle_full_scale | 0 to 1023 and back into 2 pF, from the first handover, ss_cold | at most 1.5 us | 1.08 us | 28% | extracted |
| hold | excursion over ten periods, codes 511, 512, 526, 544 | within 0.5 LSB | 0.045 / 0.045 / 0.053 LSB | 89% | extracted |
| hold_string_ends (project) | the same at codes 0, 43, 981, 1023 | within 0.5 LSB | 0.059 / 0.078 / 0.053 LSB | 84% | extracted |
| hold_reference_100ohm (project) | codes 511 and 512 at ff, -40 C, VDD 1.32 V, VDDH 3.6 V, 100 Ohm at each reference | within 0.5 LSB | 0.041 LSB | 92% | extracted |
| hold_handover, hold_ends_handover (project) | the hold excursion within 20 ns of a handover, both hold runs | within 0.1 LSB | 0.052 / 0.066 / 0.053 LSB | 34% | extracted |
| handover_float, handover_float_ends (project) | longest time with both handover switches off | at most 1 ns | 0.21 / 0.25 / 0.19 ns | 75% | extracted |
| hold_crossed_supplies (project) | codes 1023 and 0 held at VDD 1.08 V, VDDH 3.6 V, -40 C, ss | within 0.5 LSB | 0.122 LSB | 76% | extracted |
| phase_margin | buffer loop gain with 2 pF, VIN 0.25, 0.55 and 0.85 V | at least 60 deg | 70.5 / 71.8 / 68.0 deg | 13% | schematic |
| startup | bias within 5% from the start of a 1 us ramp of both supplies, or from the release of a stopped bias | at most 5 us | 1.81 / 2.05 / 1.55 us | 59% | extracted (1 us ramp), schematic (bias block) |
| startup_slow_ramp (project) | bias block on a 1 ms ramp, from VDDH reaching 3.0 V | at most 5 us | 0 / 0 / 0 us | 100% | schematic |
| offset_trimmed | worst of 40 seeds and both arrays at 27, -40 and 85 C, both rails at minimum and maximum | within 2 LSB | 1.02 / 0.97 / 0.95 LSB | 49% | extracted |
| production_trim | share of 40 seeds passing at ss_cold | at least 0.95 | 1.00 | 5% | extracted |
| supply_current | VDD and VDDH while converting at 1 MS/s, tt | at most 310 uA | 145.8 uA | 53% | extracted |
| reference_current (project) | out of VREFH while converting at 1 MS/s, tt | at most 120 uA | 103.7 uA | 14% | extracted |
| model_agreement | model against the analog core at the 30 boundary codes | within 0.25 LSB | 0.051 / 0.044 / 0.110 LSB | 56% | model against extracted |
| model_bit_weights (project) | worst bit weight from binary, either array, tt | within 0.25 LSB | 0.010 LSB | 96% | extracted, cdac_pair alone |
| trim_step_flat (project) | largest departure of the trim step from 0.5 mV over -40, 27 and 85 C | at most 5% | 0.65 / 0.30 / 1.07% | 79% | schematic, operating points |
| logic_bench | failed checks of the self-checking bench | 0 | 0 | | RTL and model in Icarus |
| logic_reset | outputs unknown after reset | 0 | 0 | | RTL in Icarus |
| flow_route | violations after detailed routing | 0 | 0 | | stock OpenROAD flow |
| flow_slack_slow, flow_slack_fast | worst setup or hold slack with 5% derate | at least 0 ns | 0.363 / 0.114 ns (slow / fast) | | stock OpenROAD flow |
| offset_untrimmed_sigma (stretch) | sigma of the untrimmed offset over 40 seeds at 27 C, the worse array of each | below 2 LSB | 1.92 / 1.91 / 1.94 LSB, met | | extracted |
| inl_model (stretch) | full-code INL on the model, worst array, 40 seeds at tt | within 0.5 LSB | median 0.51 LSB, worst 1.31 LSB; 21 seeds over, missed | | model, block runs on extracted arrays |
| vout_noise_estimate (stretch) | rms noise at VOUT by .noise, 1 kHz to 100 MHz | below 0.5 LSB | 0.27 / 0.22 / 0.31 LSB | | schematic, an estimate |

The untrimmed offsets range from -5.8 to 3.9 LSB. The stretch row for their sigma reads met, at
1.91 to 1.94 LSB against 2.28 to 2.33 LSB in the build before, but that is not a design change:
the trim bench's decks now hold the coarse string, so every seed draws a different mismatch for
each device, and a sigma over 40 seeds carries about 11% of sampling error. The model INL
stretch row is missed and gates nothing.

## Other figures

| figure | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| VOUT at code 0 above VREFL | 0.58 LSB | 0.71 LSB | 0.50 LSB | extracted |
| gain error of the line through codes 0 and 1023 | -0.33% | -0.29% | -0.37% | extracted |
| boundary DNL across the arrays (code c-1 on one, c on the other), lower half | 0.024 LSB | 0.063 LSB | 0.110 LSB | extracted |
| difference between the arrays at one code | 0.052 LSB | 0.067 LSB | 0.020 LSB | extracted |
| hold excursion within 20 ns of a handover, worst code | 0.052 LSB | 0.066 LSB | 0.053 LSB | extracted |
| hold excursion after the first 20 ns of a period, worst code | 0.059 LSB | 0.078 LSB | 0.032 LSB | extracted |
| hold excursion at code 512 after the idle array's s2 and s7 edges | 0.002, 0.002 LSB | 0.002, 0.002 LSB | 0.006, 0.006 LSB | extracted |
| step at the buffer input per handover, to a and to b | 0.003, 0.006 LSB | 0.004, 0.005 LSB | 0.008, 0.019 LSB | extracted |
| shift of the held output while the idle array takes a full-scale code | | 0.10 LSB | | extracted |
| buffer unity-gain frequency | 5.0 MHz | 4.3 MHz | 5.9 MHz | schematic |
| bias start-up: 1 us ramp from its start, 1 ms ramp from VDDH at 3.0 V, stopped bias from its release | 1.81, 0, 1.11 us | 2.05, 0, 1.11 us | 1.55, 0, 1.01 us | extracted, schematic |
| current from VDD and VDDH at 1 MS/s | 145.8 uA (1.5 and 144.3 uA) | | | extracted |
| current out of VREFH and into VREFL at 1 MS/s | 103.7 uA, 103.7 uA | | | extracted |
| buffer node beside the array, from 10 kHz | 27.4 fF | 27.5 fF | 27.3 fF | extracted |
| each array's own top-plate capacitance | 4056 fF | 4444 fF | 3668 fF | extracted |

The VDD current leaves out conv_ctrl, which runs in Icarus and has no power figure of its own in
these benches. The hold excursion is set at every code by what is left of the handover and by
the idle array's fine-tree return at s11, and both stay under 0.08 LSB.

VOUT at code 0 sits 0.5 to 0.7 LSB above VREFL and the full scale is 0.3 to 0.4% short. The
references' 103.7 uA through the bench's 10 Ohm at each end move VREFL up and VREFH down by
1.04 mV (1.8 LSB) each, and the rest at code 0, about -1.2 LSB at tt, is the macro's own: the
reset charge captured on the top plate and the buffer's offset.

## Reference requirement

VREFH and VREFL are driven by the chip's reference through its source impedance. The fine string
(8 kOhm), the coarse string (32 kOhm) and the trim divider load them, so at tt VREFH sources
103.7 uA and VREFL sinks 103.7 uA while the macro converts at 1 MS/s (the supply bench, which
holds the project's row on this current at 120 uA). The idle array draws its reset and connect
charge from the coarse string in pulses of a few ns, and the coarse string's ends are the
reference pins themselves, so the source impedance must stay low up to about 200 MHz; the
benches use 10 Ohm, and the project row hold_reference_100ohm holds codes 511 and 512 at the
worst crossing (ff, -40 C, both rails at maximum) through 100 Ohm at each pin, where the output
moves by 0.041 LSB. `make reference-sweep` holds codes 511 and 512 at that crossing through 10,
100 and 300 Ohm and records the results in doc/reference_sweep.md: 0.041, 0.041 and 0.103 LSB
(code 511 sets the last), against 0.437 to 0.525 LSB for the build with the 2 kOhm string.

The static drop of the current in the source impedance is a gain error when the two
impedances are equal, and an offset when they differ:

| source impedance at VREFH, VREFL | gain error | shift at mid-scale |
|---|---|---|
| 10 Ohm, 10 Ohm | -0.35% | 0 |
| 100 Ohm, 100 Ohm | -3.5% | 0 |
| 10 Ohm, 100 Ohm | -1.9% | +8.0 LSB |
| 100 Ohm, 10 Ohm | -1.9% | -8.0 LSB |

The figures are 103.7 uA times the impedance at each end, against the 0.6 V span and 0.586 mV
LSB, and the benches' own 10 Ohm is already in every figure above. The gain trim of the string
ends, planned for later work, takes out the gain error; the offset trim covers the mid-scale
shift only within its 15 steps of 0.5 mV (12.8 LSB).

## Noise

The noise is an estimate. ngspice has no periodic noise analysis, so the noise bench runs .noise
on the held output path (bias, buffer and trim, with 4 pF of array at the buffer input) from
1 kHz to 100 MHz and reads 156 uV rms (0.27 LSB) at VOUT at tt, 0.22 LSB at ss_cold and
0.31 LSB at ff_hot (schematic). The kT/C that
the reset samples onto the 4 pF top plate, 32 uV rms (0.055 LSB), is not in a .noise run and
adds to it. The stretch row vout_noise_estimate holds it to 0.5 LSB at every corner.

## Offset and trim

Forty fixed mismatch seeds at each corner, trimmed at 27 C and nominal supplies, are then read at
27 C, -40 C and 85 C with both rails at their minimum and at their maximum. The trim search runs
the output path (both strings, arrays with their switches, shifters, handover driver, bias,
buffer and trim) at code 512 and reads both arrays at every point, each after it has taken its
charge at the new conditions; the trim code comes from the mean of the two, as in the
production trim, and the trimmed figure is the worse array at every point.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| untrimmed offset, worse array, range | -5.65 to 3.87 LSB | -5.53 to 3.93 LSB | -5.79 to 3.80 LSB | |
| untrimmed offset, sigma | 1.92 LSB | 1.91 LSB | 1.94 LSB | 2 LSB (stretch) |
| difference between the arrays at mid-scale | 0.05 to 0.15 LSB | 0.05 to 0.14 LSB | 0.04 to 0.16 LSB | |
| trim code chosen | -5 to 7 steps | -5 to 6 steps | -4 to 7 steps | +-15 |
| trimmed offset, worst over temperature, supply and both arrays | 1.02 LSB | 0.97 LSB | 0.95 LSB | 2 LSB |

The trim step, from operating points of bias, buffer and trim at +15 and -15 steps, is 0.503,
0.502 and 0.501 mV at -40, 27 and 85 C at tt (schematic), a spread of 0.65%; the spread is 0.30%
at ss_cold and 1.07% at ff_hot (the project's row trim_step_flat holds it to 5%).

The production trim at ss_cold passed all 40 seeds: trimmed offset at most 0.44 LSB, handover
step at most 0.08 LSB, and boundary DNL from block runs of the string and both arrays at most
0.065 LSB. No seed was out of the trim range.

## The model

model/bacorda_model.sv keeps conv_ctrl's period, code capture, SYNC and select, and gives each
array's settled top plate as V(k) + (V(k+1) - V(k)) sum(b_i C_i)/(C_total + C_p) + q(k)/(C_total
+ C_p). At each handover the array shares its charge with the buffer node's own capacitance, and
VOUT is the buffer node plus the buffer's offset at that level. The model bench measures, at its
corner: the taps from the string with the trim divider on the references, the buffer's offset at
each tap level, the buffer node's capacitance and each array's own capacitance from AC runs at
10 kHz, and each array's pedestal at every segment and its bit weights from a transient of
cdac_pair alone through the reset and connect sequence. It then compares the model with the
analog core at every boundary code, each held for one period so that the two codes of a boundary
fall on different arrays. INL on the model uses the same equation with each seed's taps, pedestals and
bit weights, from an operating point of the string and the clocked run of cdac_pair in that
seed's mismatch draw; a held code reads the same on either array after its second handover, so
the buffer node's capacitance and offset do not enter.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| model against the analog core, worst of the 30 boundary codes | 0.051 LSB | 0.044 LSB | 0.110 LSB | 0.25 LSB |
| bit weights against binary, worst bit of either array | 0.010 LSB | | | 0.25 LSB |
| full-code INL on the model, 40 seeds | median 0.51 LSB, worst 1.31 LSB | | | 0.5 LSB (stretch) |

The idle array's top plate is released on the coarse tap and its bottom plates then move to the
fine taps, so the coarse tap's departure from the fine one reaches the output through the
array's own parasitic alone. The model takes the coarse taps as parameters for that term, which
reads under 1e-9 LSB at the nominal corners, where the two strings have the same ratio; with the
coarse string's mismatch (0.48 mV sigma at P8) it is about 0.01 LSB. The model reads low by up to
0.11 LSB in the lower half of the string at ff_hot (codes 191 to 320) and by under 0.06 LSB at
the other corners; the model bench prints it code by code. The INL figures have not been split between the string's and the arrays' mismatch.

## Conversion control

conv_ctrl is synthesised and placed and routed by the kit's stock OpenROAD flow (flow/run_flow.py)
at 62.5 ns with a 5% derate: 271 cells in 10,680 um2 of core, no violation after detailed routing, and a worst slack of
0.363 ns at the slow corner and 0.114 ns at the fast one. The self-checking bench (tb/conv_ctrl_tb.sv) compares
every output after every CLK edge, and just before the next, with the period above, checks that
the model keeps the same SYNC and select and hands over each code in the next period, presents
each code only from 5 ns before to 5 ns after its capture edge, and asserts reset in every state
of the period. The reset test (tb/conv_ctrl_reset_tb.sv) reads every output during reset and
after release, with CLK stopped or running and CODE floating or unknown.

## Drawn core

cdac_pair is 199.9 um by 157.3 um (31,436 um2). Each array's 64 units sit in two blocks of an
A, B, B, A arrangement, symmetric under a half turn, inside a ring of dummy units, with grounded
dummy columns and TopMetal1 shields between the blocks. The extraction gives 43.1 and 43.5 fF of
wiring on the two top plates, 0.005 fF between them and 0.09 fF from VIN to each. It passes the
kit's DRC and matches its schematic in LVS, and the project's script (`make rules`) measures LU.b
(worst distance to a substrate tie 8.9 um) and finds no wide-metal spacing violation.

![cdac_pair in Magic](figures/cdac_pair_layout.png)

## Plots

The plots are drawn by `make figures` (tools/plot_figures.py) from the run folders of the full CI run of commit 6f15b86.

![Walking codes against the line](figures/function.png)

![DNL at the boundaries and carries](figures/dnl.png)

![Full-scale step at ss_cold](figures/settle.png)

![Code 511 held at ff_hot](figures/hold.png)

![Buffer loop gain](figures/loop.png)

![Bias start-up on a 1 us ramp](figures/startup.png)

![Offset before and after trim](figures/trim.png)
