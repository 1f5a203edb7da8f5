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

Every figure below comes from the schematic (every analog block on transistors, with junction
areas and estimated wire loads, and conv_ctrl running in ngspice's d_cosim on Icarus), from
clocked transients of the reset, connect and handover sequence. None comes from an extracted
layout, because the drawn core is not built yet. Each names the `signoff` run that made it.

RESULTS_TABLE

The measured rate of the whole-circuit transient is RATE_FIGURE. The last full CI run
(`bash .ci/run` on a fresh clone, 8 cores) took CI_WALL.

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

`make bench BENCH=hold CORNER=ss_cold` runs one bench at one corner, and `bash .ci/run` runs
what CI runs: the build from source, the tests, and `signoff run` on every configuration in
signoff/.

The project needs these tools: xschem (netlists the leaf cells), ngspice with its Icarus bridge
(every bench), Icarus Verilog (conv_ctrl), Python 3 with pytest (measurement, trim search and
production trim), and `signoff`, the project's sign-off command, which runs the benches at every
corner and judges each figure against the specification. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

## Layout of the project

| path | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each typed out by its script in tools/ |
| bacorda.spice | the top level: ports, kit-cell drivers, level shifters and the logic's co-simulation |
| rtl/ | conv_ctrl and its one-input, two-output wrapper for d_cosim |
| benches/ | ngspice decks; the clocked whole-circuit decks and their code schedules are written by tools/gen_benches.py |
| measure/ | measurement, trim search and production trim |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review, the design notes and the datasheet |
