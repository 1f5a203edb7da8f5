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

Figures come from clocked transients of the reset, connect and handover sequence, with every
analog block on transistors and conv_ctrl running in ngspice's d_cosim on Icarus. cdac_pair is
drawn in Magic (doc/figures/cdac_pair_layout.png), and every bench runs the netlist extracted from
it; the other blocks are schematics with junction areas and estimated wire loads.

All figures are from the last full CI run (`bash .ci/run` on a fresh clone with an empty HOME,
which runs `signoff run` on signoff/bacorda.toml and signoff/cdac_pair.toml). RESULT_LINE

| row | figure | limit | tt / ss_cold / ff_hot |
|---|---|---|---|
| function_tt, function | worst error against the line through codes 0 and 1023, walking codes | at most 1 LSB | FUNCTION |
| dnl_boundary | worst DNL over the 15 boundaries and the carries of segment 7, each array | within 0.5 LSB | DNL |
| dnl_carry (cdac_pair alone) | worst DNL at the carries of segments 0, 7 and 15, each array | within 0.5 LSB | CARRY |
| settle_full_scale | 0 to 1023 and back into 2 pF, from the first handover | at most 1.5 us | SETTLE at ss_cold |
| hold | excursion over ten periods, handovers included, at eight codes | within 0.5 LSB | HOLD |
| phase_margin | buffer loop gain with 2 pF, VIN 0.25 to 0.85 V | at least 60 deg | PM |
| startup | bias within 5% after a 1 us ramp, a 1 ms ramp and a stopped bias | at most 5 us | START |
| offset_trimmed | worst of 40 seeds, 27 C, -40 C and 85 C, both rails at minimum and maximum | within 2 LSB | TRIMMED |
| offset_untrimmed_sigma (stretch) | sigma of 40 seeds at 27 C | below 2 LSB | SIGMA |
| production_trim | share of 40 seeds passing at ss_cold | at least 0.95 | PRODUCTION at ss_cold |
| supply_current | VDD and VDDH while converting at 1 MS/s | at most 310 uA | SUPPLY at tt |
| hold_crossed_supplies (project row) | hold at VDD 1.08 V, VDDH 3.6 V, -40 C, ss | within 0.5 LSB | CROSSED |

HOLD_NOTE The model, INL, logic bench, reset test and flow rows are not built yet and are listed
in signoff/pending, as is the stretch row for untrimmed offset sigma, which is missed. The
references supply REFERENCE at tt (the 2 kOhm string and the trim divider), reported apart from the rails.
The datasheet (doc/datasheet.md) gives more figures and the plots, and doc/crossings.md the
blocks' shortest benches at the crossings of the supply, temperature and process ranges.

CPU_PARAGRAPH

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

Two commands do all the set-up on a fresh machine (the kit under PDK_ROOT, and the tools below
on the PATH) and then run:

    make main     # the whole circuit converting walking codes at tt; prints VOUT against the line
    make test     # the measurement and trim code's tests
    make rules    # LU.b and the wide-metal spacing rules on the drawn cdac_pair

`make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner, and `bash .ci/run` runs
what CI runs: the build from source (the GDS of cdac_pair included), the tests, the layout-rule
script, and `signoff run` on every configuration in signoff/. `make crossings` runs each block's
shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.md; `make
figures` draws the datasheet's plots from the last `signoff run`.

The project needs these tools: xschem (netlists the leaf cells), Magic (draws cdac_pair),
ngspice with its Icarus bridge (every bench), Icarus Verilog (conv_ctrl), Python 3 with pytest
and the klayout module (measurement, trim search, production trim and the layout-rule script),
matplotlib for `make figures` (installed by that target), and `signoff`, the project's sign-off command, which runs the benches at every
corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

## Layout of the project

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each typed out by its script in tools/ |
| layout/ | the Magic script that draws cdac_pair |
| bacorda.spice | the top level: ports, kit-cell drivers, level shifters and the logic's co-simulation |
| rtl/ | conv_ctrl and its one-input, two-output wrapper for d_cosim |
| benches/ | ngspice decks; the clocked whole-circuit decks and their code schedules are written by tools/gen_benches.py |
| measure/ | measurement, trim search, production trim and the layout-rule script |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, the design notes and the datasheet |
