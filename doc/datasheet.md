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
| VREFH, VREFL | analog in | 0.85 V, 0.25 V | string ends and trim divider, from the chip's reference |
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
| s1 | bits on hi leave hi; the tree moves to the new segment |
| s2 to s6 | top plate reset onto lo through the hv switch; every bottom plate on lo |
| s7 | top-plate reset opens alone |
| s8 | bits that are 1 leave lo |
| s9 to s15 | those bits on hi |

A bit whose switch need not change stays where it is. A code captured in period n reaches VOUT at
the start of period n+1; the buffer node keeps a share of the last code through its own
capacitance (27 to 34 fF beside the array's 3.7 to 4.0 pF), so the output is settled from the
start of period n+2, when the second array carries the code. While RST_N is low both arrays are
reset on VREFL and array a drives the buffer, so VOUT rests at VREFL; the first edge after
release starts a period in s0.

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

Every figure below comes from RUN_NAME. *Extracted* means the bench ran the netlist extracted from
the drawn cdac_pair with every other block on its schematic (junction areas and estimated wire
loads); *schematic* means no drawn block is in the bench; *model* means the real-number model. The
whole-circuit function and start-up benches co-simulate conv_ctrl in ngspice's d_cosim; the
other clocked benches drive the analog core with conv_ctrl's lines from an Icarus run of its RTL
under the bench's own clock, reset and code. Margin is the share of the limit left.

TABLE_ROWS

The hold row keeps less than the 20% margin aimed at at ff_hot, where code 511 reads 0.42 LSB,
and so does model agreement at ff_hot; doc/design_notes.rst says what sets each. The two
stretch rows are missed and gate nothing.

## Other figures

OTHER_ROWS

VOUT at code 0 sits 4.1 to 4.6 LSB above VREFL and the full scale is 0.9 to 1.1% short. Of this
the references' own source impedance takes the larger part: their 313 uA through 10 Ohm at each
end move VREFL up and VREFH down by 3.1 mV (5.3 LSB) each, the model bench's string run reads
T0 at 0.25313 V and T16 at 0.84687 V at tt, which is 5.3 LSB of offset and 1.06% of gain. The
rest, about -1 LSB, is the macro's own: the reset charge captured on the top plate (about
-0.8 LSB at the bottom of the string) and the buffer's offset (about -0.3 LSB at tt).

The noise is an estimate. ngspice has no periodic noise analysis, so the noise bench runs .noise
on the held output path (bias, buffer and trim, with 4 pF of array at the buffer input) from
1 kHz to 100 MHz: NOISE_FIGURE at VOUT at tt. The kT/C that the reset samples onto the 4 pF top
plate, 32 uV rms (0.055 LSB), is not in a .noise run and adds to it.

## Offset and trim

Forty fixed mismatch seeds at each corner, trimmed at 27 C and nominal supplies, are then read at
27 C, -40 C and 85 C with both rails at their minimum and at their maximum. The trim search runs
the output path (string, arrays with their switches, shifters, handover driver, bias, buffer and
trim) at code 512 and reads one array after each change, the one prepared at the new conditions.
The trim step comes from operating points of the bias, buffer and trim block at +15 and -15
steps at each temperature, in the same sample.

TRIM_ROWS

PRODUCTION_TEXT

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
fall on different arrays. INL on the model uses the same equation with each seed's taps and bit
weights (the string and cdac_pair in that seed's mismatch draw); the reset charge is left out
there, since it moves smoothly along the string.

MODEL_ROWS

## Conversion control

conv_ctrl is synthesised and placed and routed by the kit's stock OpenROAD flow (flow/run_flow.py)
at 62.5 ns with a 5% derate: FLOW_TEXT The self-checking bench (tb/conv_ctrl_tb.sv) compares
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

The plots are drawn by `make figures` (tools/plot_figures.py) from the run folders of RUN_NAME.

![Walking codes against the line](figures/function.png)

![DNL at the boundaries and carries](figures/dnl.png)

![Full-scale step at ss_cold](figures/settle.png)

![Code 511 held at ff_hot](figures/hold.png)

![Buffer loop gain](figures/loop.png)

![Bias start-up on a 1 us ramp](figures/startup.png)

![Offset before and after trim](figures/trim.png)
