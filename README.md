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
VREFH ─┬─ ref_string (16 rppd, 8 kOhm, taps T0..T16) ─ VREFL
       ├─ ref_coarse (16 rppd, 32 kOhm, taps P0..P16) ─ VREFL, seen only by the idle array
       │        │ taps T       coarse_tree (taps P) │ taps T
       │   switch_tree a     lo_c, hi_c      switch_tree b    VDD domain, kit-cell drivers;
       │   fine tree and bus mux on pre_a     and on pre_b    each mux puts its bus on the
       │   lo_a, hi_a                         lo_b, hi_b      coarse tree from s1 to s10
       │        └────────────── cdac_pair ──────┘             arrays a and b, bottom-plate TGs,
       │                           │ vin                      hv reset and handover switches
       │  bias_betamult ─ buffer (folded cascode, Miller) ─ VOUT ─ 2 pF slicer
       │                  │ folding nodes
       └─ trim_idac (own 1/64 divider, 15 replica pairs) ─ TRIM[4:0] via level_shifter
CLK, RST_N, CODE[9:0] ─ conv_ctrl (SystemVerilog) ─ kit inverters ─ tree, mux and bottom-plate gates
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

All figures are from the full CI run of commit 6f15b86 (`bash .ci/run` on a fresh clone with an
empty HOME, which runs `signoff run` on signoff/bacorda.toml and signoff/cdac_pair.toml). Both
configurations ended SIGNOFF PASS; signoff/pending holds only the project's own open items. A second
full CI run, of commit 5172399, which changed only documents, ended the same way with every figure
the same, in 55 minutes 33 seconds and 384 CPU minutes.

| row | figure | limit | tt / ss_cold / ff_hot |
|---|---|---|---|
| function_tt, function | worst error against the line through codes 0 and 1023, walking codes | at most 1 LSB | 0.071 / 0.094 / 0.134 LSB |
| dnl_boundary, dnl_boundary_upper (project row) | worst DNL over the boundaries below and above mid-scale and the carries of segment 7, each array | within 0.5 LSB | 0.023 / 0.064 / 0.105 LSB and 0.014 / 0.064 / 0.092 LSB |
| dnl_carry (cdac_pair alone) | worst DNL at the carries of segments 0, 7 and 15, each array | within 0.5 LSB | 0.019 / 0.018 / 0.021 LSB |
| settle_full_scale | 0 to 1023 and back into 2 pF, from the first handover | at most 1.5 us | 1.08 us at ss_cold |
| hold, hold_string_ends (project row) | excursion over ten periods, handovers included: 511, 512, 526, 544, and 0, 43, 981, 1023 | within 0.5 LSB | 0.045 / 0.045 / 0.053 LSB and 0.059 / 0.078 / 0.053 LSB |
| hold_reference_100ohm (project row) | codes 511 and 512 at ff, -40 C, VDD 1.32 V, VDDH 3.6 V, each reference behind 100 Ohm | within 0.5 LSB | 0.041 LSB |
| hold_handover, hold_ends_handover (project rows) | the hold excursion within 20 ns of a handover | within 0.1 LSB | 0.045 / 0.045 / 0.053 LSB and 0.052 / 0.066 / 0.053 LSB |
| handover_float, handover_float_ends (project rows) | longest time with both handover switches off | at most 1 ns | 0.20 / 0.23 / 0.18 ns and 0.21 / 0.25 / 0.19 ns |
| hold_crossed_supplies (project row) | hold at VDD 1.08 V, VDDH 3.6 V, -40 C, ss | within 0.5 LSB | 0.12 LSB |
| phase_margin | buffer loop gain with 2 pF, VIN 0.25 to 0.85 V | at least 60 deg | 70.5 / 71.8 / 68.0 deg |
| startup | bias within 5% from the start of a 1 us ramp, or from the release of a stopped bias | at most 5 us | 1.81 / 2.05 / 1.55 us |
| startup_slow_ramp (project row) | the same on a 1 ms ramp, from VDDH reaching 3.0 V | at most 5 us | 0 / 0 / 0 us |
| offset_trimmed | worst of 40 seeds and both arrays, 27 C, -40 C and 85 C, both rails at minimum and maximum | within 2 LSB | 1.02 / 0.97 / 0.95 LSB |
| offset_untrimmed_sigma (stretch) | sigma of 40 seeds at 27 C, the worse array of each | below 2 LSB | 1.92 / 1.91 / 1.94 LSB |
| production_trim | share of 40 seeds passing at ss_cold | at least 0.95 | 1.00 at ss_cold |
| supply_current | VDD and VDDH while converting at 1 MS/s | at most 310 uA | 145.8 uA at tt |
| reference_current (project row) | out of VREFH while converting at 1 MS/s: fine string, coarse string and trim divider | at most 120 uA | 103.7 uA at tt |
| model_agreement | model against the analog core at the 30 boundary codes | within 0.25 LSB | 0.051 / 0.044 / 0.110 LSB |
| model_bit_weights (project row) | worst bit weight against binary, cdac_pair alone | within 0.25 LSB | 0.010 LSB at tt |
| inl_model (stretch) | full-code INL on the model, 40 seeds at tt | within 0.5 LSB | worst 1.31 LSB, median 0.51 LSB, missed |
| logic_bench, logic_reset | failed checks; outputs unknown after reset | 0 | 0; 0 |
| flow_route, flow_slack_slow, flow_slack_fast | conv_ctrl in the stock OpenROAD flow, 5% derate | 0; at least 0 ns | 0; 0.363 ns; 0.114 ns |

Every hold row keeps more than the 20% margin aimed at (the worst is 0.078 LSB). The references supply 103.7 uA at tt, beside
145.8 uA from the rails (1.5 uA from VDD, 144.3 uA from VDDH). The stretch row for untrimmed
offset sigma reads met, at 1.92 to 1.94 LSB against 2.30 to 2.33 LSB before, but the change is
not a design change: the decks of the trim bench now hold the coarse string, so each seed draws
a different mismatch for every device, and a sigma over 40 seeds carries about 11% of sampling
error. The stretch row for model INL is missed. The datasheet (doc/datasheet.md) gives every
row with its margin, the other figures and the plots, and doc/crossings.md the blocks' shortest
benches at the crossings of the supply, temperature and process ranges.

That CI run took 53 minutes 54 seconds on this 8-core machine and 373 CPU minutes in all, as .ci/run prints
them with bash's `times`, against 150 CPU minutes budgeted, so the budget is not met (listed in
signoff/pending); on a 2-core machine it would take about 187, past the 120-minute limit of a 2-core CI minutes. The signoff run's
specification group alone took 2980 s. Among eight jobs a whole-circuit deck ran at 17 CPU
seconds per simulated microsecond with co-simulated logic (function, 770 s for 45.5 us) and
11 to 12 with the lines replayed (dnl, 704 to 720 s for 60.5 us; hold, 603 to 613 s for
54.5 us), and each trim sample took about 60 s. The same settle deck of the build before the
coarse string, run beside this one at tt, took 146 s against 185 s, so the coarse string, its
tree and the muxes cost 27%, and reading both arrays in the trim bench added 25% to 48% a
sample. The previous build's CI took 131 CPU minutes on the machine of its session; its settle
deck here took 146 s at tt among other jobs against the 58 s at ss_cold on an idle machine that
its README gave, so this machine runs the decks more slowly, by a factor that was not measured
on a like-for-like run. The longest single runs are the function bench at each corner (about 13 minutes
among eight jobs) and dnl (about 12 minutes).

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | core: drivers, switch trees, bottom-plate switches, logic |
| VDDH | supply | 3.0 to 3.6 V | buffer, bias, trim, level shifters, handover driver |
| VSS | ground | | the one ground and substrate tie |
| VREFH, VREFL | analog in | 0.85 V, 0.25 V | ends of the fine and coarse strings and of the trim divider; 103.7 uA at tt, source impedance low up to about 200 MHz (datasheet, reference requirement) |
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
what CI runs: `make check-generated`, which writes every committed generated file again from its
generator and fails on any difference, the build from source (the GDS of cdac_pair and the
replayed decks included), the tests, the layout-rule script (`make rules`), and `signoff run` on every configuration in
signoff/. `make flow` takes conv_ctrl through the stock flow on its own, `make crossings` runs
each block's shortest bench at the crossings of the ranges, outside CI, and writes
doc/crossings.md, `make reference-sweep` holds codes 511 and 512 at ff, -40 C with both rails at maximum
through 10, 100 and 300 Ohm references and writes doc/reference_sweep.md, and `make figures` draws the datasheet's plots from the last `signoff run`.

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
| cells/ | leaf cells as xschem schematics; the regular ones (ref_string, ref_coarse, switch_tree, coarse_tree, cdac_pair, trim_idac) are typed out by their scripts in tools/, the others are drawn |
| layout/ | the Magic script that draws cdac_pair |
| bacorda.spice | the top level: ports and the logic's co-simulation, and bacorda_core with the kit-cell drivers, level shifters and every analog block |
| rtl/ | conv_ctrl and its one-input, two-output wrapper for d_cosim |
| model/ | the real-number SystemVerilog model of the macro |
| tb/ | conv_ctrl's self-checking bench beside the model, its reset test and their runners |
| flow/ | conv_ctrl through the kit's stock OpenROAD flow, one script with its configuration |
| benches/ | ngspice decks; the clocked decks, the carry bench and their code schedules are written by tools/gen_benches.py from conv_ctrl's RTL, those that replay conv_ctrl's lines into build/benches/ by make |
| measure/ | measurement, trim search, production trim, the model and INL benches, and the layout-rule script |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review, the design notes and the datasheet |
