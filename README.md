# Bacorda

Bacorda is a 10-bit threshold DAC hard macro in IHP SG13G2 for the receiver of an optical link.
It sets the decision threshold of the limiting amplifier between 0.25 V and 0.85 V (1 LSB is
0.586 mV) and accepts a new code every 1 us. A 16-segment rppd string with transmission-gate
trees picks a segment, and a 6-bit binary-weighted cap_cmim array divides it into 64 steps, as in
the combined voltage- and charge-scaling converter of Analog Systems, section 8.2.4. Two identical
arrays work in ping-pong: while one drives the buffer, the other is reset to the new segment base
and connected to the new code, and they swap every conversion period, so the threshold never
collapses. A unity-gain folded-cascode buffer on the 3.3 V rail drives the 2 pF slicer input,
with a 5-bit sign-magnitude offset trim of 0.5 mV a step. The core runs at 1.2 V, and a
beta-multiplier bias and the SystemVerilog conversion control complete the macro.

```
VREFH ─┬─ ref_string (16 rppd, taps T0..T16) ─ VREFL
       │        │ taps                │ taps
       │   switch_tree a        switch_tree b          VDD domain, kit-cell drivers
       │   lo_a, hi_a           lo_b, hi_b
       │        └──── cdac_pair ─────┘                 arrays a and b, bottom-plate TGs,
       │                  │ vin                        hv reset and handover switches
       │  bias_betamult ─ buffer (folded cascode, Miller) ─ VOUT ─ 2 pF slicer
       │                  │ folding nodes
       └─ trim_idac (own 1/64 divider, 15 replica pairs) ─ TRIM[4:0] via level_shifter
CLK, RST_N, CODE[9:0] ─ conv_ctrl (SystemVerilog) ─ kit inverters ─ tree and bottom-plate gates
                          ├─ level_shifter ─ reset gates                                 SYNC
                          └─ select ─ level_shifter ─ handover_driver ─ handover gates
```

## Results

Figures come from clocked transients of the reset, connect and handover sequence with every
analog block on transistors. cdac_pair is drawn in Magic (doc/figures/cdac_pair_layout.png) and
every bench runs the netlist extracted from it; the other blocks are schematics with junction
areas and estimated wire loads. The function and start-up benches co-simulate conv_ctrl in
ngspice's d_cosim on Icarus; the other clocked benches drive the analog core with conv_ctrl's
lines from an Icarus run of its RTL under the bench's own clock, reset and code, built by make.

All figures are from the full CI run of commit 412a2a5 (`bash .ci/run` on a fresh clone with an
empty HOME, which runs `signoff run` on signoff/bacorda.toml and signoff/cdac_pair.toml). Both
configurations ended SIGNOFF PASS; signoff/pending holds only the project's own open items.

| row | figure | limit | tt / ss_cold / ff_hot |
|---|---|---|---|
| function_tt, function | worst error against the line through codes 0 and 1023, walking codes | at most 1 LSB | 0.067 / 0.093 / 0.077 LSB |
| dnl_boundary | worst DNL over the 15 boundaries and the carries of segment 7, each array | within 0.5 LSB | 0.023 / 0.064 / 0.096 LSB |
| dnl_carry (cdac_pair alone) | worst DNL at the carries of segments 0, 7 and 15, each array | within 0.5 LSB | 0.020 / 0.018 / 0.022 LSB |
| settle_full_scale | 0 to 1023 and back into 2 pF, from the first handover | at most 1.5 us | 1.07 us at ss_cold |
| hold, hold_string_ends (project row) | excursion over ten periods, handovers included: 511, 512, 526, 544, and 0, 43, 981, 1023 | within 0.5 LSB | 0.31 / 0.22 / 0.42 LSB and 0.26 / 0.24 / 0.25 LSB |
| hold_crossed_supplies (project row) | hold at VDD 1.08 V, VDDH 3.6 V, -40 C, ss | within 0.5 LSB | 0.18 LSB |
| phase_margin | buffer loop gain with 2 pF, VIN 0.25 to 0.85 V | at least 60 deg | 70.5 / 71.8 / 68.0 deg |
| startup | bias within 5% after a 1 us ramp, a 1 ms ramp and a stopped bias | at most 5 us | 1.11 / 1.11 / 1.01 us |
| offset_trimmed | worst of 40 seeds, 27 C, -40 C and 85 C, both rails at minimum and maximum | within 2 LSB | 0.96 / 0.90 / 0.82 LSB |
| offset_untrimmed_sigma (stretch) | sigma of 40 seeds at 27 C | below 2 LSB | 2.30 / 2.28 / 2.33 LSB, missed |
| production_trim | share of 40 seeds passing at ss_cold | at least 0.95 | 1.00 at ss_cold |
| supply_current | VDD and VDDH while converting at 1 MS/s | at most 310 uA | 144.7 uA at tt |
| model_agreement | model against the analog core at the 30 boundary codes | within 0.25 LSB | 0.11 / 0.09 / 0.21 LSB |
| model_bit_weights (project row) | worst bit weight against binary, cdac_pair alone | within 0.25 LSB | 0.010 LSB at tt |
| inl_model (stretch) | full-code INL on the model, 40 seeds at tt | within 0.5 LSB | worst 1.22 LSB, median 0.49 LSB, missed |
| logic_bench, logic_reset | failed checks; outputs unknown after reset | 0 | 0; 0 |
| flow_route, flow_slack_slow, flow_slack_fast | conv_ctrl in the stock OpenROAD flow, 5% derate | 0; at least 0 ns | 0; 0.378 ns; 0.131 ns |

The hold row is met at every corner with less than the 20% margin aimed at at ff_hot, where code
511 reads 0.42 LSB, and model agreement keeps 16% at ff_hot (doc/design_notes.rst). The stretch
rows for untrimmed offset sigma and model INL are missed and gate nothing. The references supply
313.3 uA at tt (the 2 kOhm string and the trim divider), reported apart from the rails. The
datasheet (doc/datasheet.md) gives every row with its margin, the other figures and the plots,
and doc/crossings.md the blocks' shortest benches at the crossings of the supply, temperature
and process ranges.

That CI run took 19 minutes 48 seconds on this 8-core machine and 131 CPU minutes in all, as
.ci/run prints them with bash's `times`, against 150 CPU minutes budgeted; on a 2-core machine
that comes to about 66 minutes. The whole circuit with co-simulated logic runs at 6.4 CPU
seconds per simulated microsecond (the function deck run alone at tt: 279 s for 43.5 us), and
about a third less with the lines replayed (the settle deck at ss_cold: 58 s against 100 s for
15.5 us). The longest runs are dnl at each corner (97.5 us, 8 minutes among eight jobs).

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core: drivers, switch trees, bottom-plate switches, logic |
| VDDH | supply | 3.0 to 3.6 V | buffer, bias, trim, level shifters, handover driver |
| VSS | ground | | the one ground and substrate tie |
| VREFH, VREFL | analog in | 0.85 V, 0.25 V | string ends and trim divider |
| CLK | in | VDD | 16 MHz, 16 states a conversion period |
| RST_N | in | VDD | asynchronous reset, low active |
| CODE[9:0] | in | VDD | threshold code, captured on the rising CLK edge that ends the SYNC-high cycle |
| TRIM[4:0] | in | VDD | static offset trim; TRIM[4] set raises VOUT by TRIM[3:0] steps of 0.5 mV |
| SYNC | out | VDD | high for the CLK cycle that ends with the capture of CODE |
| VOUT | analog out | VDDH | threshold, 0.25 to 0.85 V, into 2 pF |

A code captured in period n is handed to the buffer at the start of period n+1, and the second
array carries it from the start of period n+2. While RST_N is low both arrays are reset on
VREFL and array a drives the buffer, so VOUT rests at VREFL.

## Use

Two commands do all the set-up on a fresh machine (the kit under PDK_ROOT, the stock OpenROAD
flow under FLOW_HOME, and the tools below on the PATH) and then run:

    make main     # the whole circuit converting walking codes at tt; prints VOUT against the line
    make test     # the tests of the measurement, trim, model-bench and logic-bench code

`make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner, and `bash .ci/run` runs
what CI runs: the build from source (the GDS of cdac_pair and the replayed decks included), the
tests, the layout-rule script (`make rules`), and `signoff run` on every configuration in
signoff/. `make flow` takes conv_ctrl through the stock flow on its own, `make crossings` runs
each block's shortest bench at the crossings of the ranges, outside CI, and writes
doc/crossings.md, and `make figures` draws the datasheet's plots from the last `signoff run`.

The project needs these tools: xschem (netlists the leaf cells), Magic (draws cdac_pair),
ngspice with its Icarus bridge (every bench), Icarus Verilog (conv_ctrl, the model and their
benches), Yosys, OpenROAD and OpenSTA with the kit's stock OpenROAD flow (conv_ctrl's flow),
Python 3 with pytest and the klayout module (measurement, trim search, production trim, the
model and INL benches and the layout-rule script), matplotlib for `make figures` (installed by
that target), and `signoff`, the project's sign-off command, which runs the benches at every
corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

## Layout of the project

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics; the regular ones (ref_string, switch_tree, cdac_pair, trim_idac) are typed out by their scripts in tools/, the others are drawn |
| layout/ | the Magic script that draws cdac_pair |
| bacorda.spice | the top level: ports and the logic's co-simulation, and bacorda_core with the kit-cell drivers, level shifters and every analog block |
| rtl/ | conv_ctrl and its one-input, two-output wrapper for d_cosim |
| model/ | the real-number SystemVerilog model of the macro |
| tb/ | conv_ctrl's self-checking bench beside the model, its reset test and their runners |
| flow/ | conv_ctrl through the kit's stock OpenROAD flow, one script with its configuration |
| benches/ | ngspice decks; the clocked decks and their code schedules are written by tools/gen_benches.py, those that replay conv_ctrl's lines into build/benches/ by make |
| measure/ | measurement, trim search, production trim, the model and INL benches, and the layout-rule script |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review, the design notes and the datasheet |
