Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix. A figure
from the first cut comes from the schematic with estimated wire loads; later figures say whether
they come from the schematic or from the netlist extracted from the drawn cdac_pair. Where a later
build changed a size, the entry says which build its figures belong to and gives the current size
as the schematic has it.

Bias and buffer
---------------

Output device out of saturation at the bottom of the range
  The output NMOS (6/1 um) had 0.25 V across it at code 0 against a Vdsat of 0.31 V at tt and
  0.40 V at ff_hot, which cut the loop gain at ff_hot from 95 to 77 dB. A 48/1 um device alone
  dropped its gate voltage by 0.3 V and pushed the NMOS cascode into triode at ff_hot, so the
  folding stack was resized under it: sinks 160/4 um with 2.25 kOhm (a first try at 240/6 um
  loaded VBN so much that the bias settled slowly), cascodes 60/1 um, and the compensation
  resistor 4.3 kOhm for a phase margin of 68 to 72 degrees. Every buffer device is in saturation
  at VOUT 0.25 and 0.85 V at each corner, the output device by 59 mV at ff_hot (operating points
  of the buffer block), and the loop gain at VIN 0.25 V, ff_hot, is 96.7 dB.

Bias that started only on a ramp
  The start-up leg kicked VBP through a capacitor from VDDH and was then cleared for good, so with
  VDDH up the zero-current state was stable: at ss_cold a stopped bias never restarted. A
  level-sensing leg replaces it: a 0.5/100 um PMOS (0.46 uA) pulls a node high that turns on a
  pull-down on VBP, and VBN turns that node off once the bias runs. The startup bench covers a
  1 us ramp of the whole circuit, a 1 ms ramp and a stopped bias on a steady supply.


Folding sinks in triode
  The first sinks (40 um / 8 um over a 0.35 V degeneration drop) ran at Vds 0.38 V against a
  Vdsat of 0.375 V. They were widened to 60 um / 6 um, the degeneration cut to 0.2 V, and the
  NMOS cascodes doubled to 20 um. These are the sizes of the first build. The sinks are now
  160/4 um over about 0.1 V of degeneration (2.25 kOhm at 43.75 uA) and the cascodes 60/1 um (see
  output device out of saturation at the bottom of the range).

Phase margin of 61 degrees at ff_hot
  The long PMOS mirror (16 um / 8 um) put about 1 pF on its gate node, a pole near 5 MHz. The
  mirror was cut to 12 um / 6 um and the zero-nulling resistor raised from 6 kOhm to 8 kOhm,
  which gave 72 to 76 degrees at every corner and at both ends of the input range in the first
  build. The mirror is still 12 um / 6 um. The zero-nulling resistor is now 4.3 kOhm (rppd
  1 x 16.37 um), set when the output device was widened (see output device out of saturation at
  the bottom of the range).

Slew of 2.9 V/us at ss_cold
  With Cc = 4 pF the tail current slewed the first stage too slowly. Cc was cut to 3 pF, which
  gave 4.0 V/us at ss_cold with the phase margin still above 72 degrees. Cc is still 3 pF
  (cap_cmim 44.72 um square), and the slew and margin figures are those of the first build.

Trim step 6% high, with 2.4% drift over temperature
  The trim units and the input pair had different finger widths, so their narrow-width
  thresholds and current densities differed. The pair and the units now share one finger
  width (0.4 um), and every VBP current source shares 0.5 um fingers. Fingering only the bias
  reference changed its K factor and dropped the bias current by 30%, so its partner device was
  fingered as well and the resistor retuned to 54 kOhm. The rppd lengths had ignored the 6 nm
  width offset of the model, which made the step 0.8% large. The step is now 0.502 mV at tt
  with a 0.45% spread from -40 C to 85 C.

Input pair starved at the bottom of the range at ff_hot
  The constant-gm current rises by 40% at ff_hot, which lifted the folding nodes and left the
  pair at Vsd 0.33 V against a Vdsat of 0.32 V at VIN = 0.25 V, with -0.64 mV of systematic
  offset. The sink degeneration went from 6.86 kOhm to 4.5 kOhm, the output NMOS from 4 um to
  6 um and the VCP diode from 1 um to 1.6 um. The systematic offset was then under 0.15 mV. These
  are the sizes of the first build. The degeneration is now 2.25 kOhm and the output NMOS
  48/1 um (see output device out of saturation at the bottom of the range), and the VCP diode is
  still 1.6 um.

Offset sigma of 1.17 mV
  About 0.6 mV came from the mismatch of 2 um wide rppd degeneration resistors. Widening them to
  4 um brought the sigma to 1.00 mV over 30 seeds at tt. The 4 um width and the sigma belong to
  the first build. The degeneration resistors are now 6 um wide (rppd 6 x 51.71 um, 2.25 kOhm),
  resized with the sinks under the wider output device.

String, trees and arrays
------------------------

Termination against the extracted top-plate parasitic
  The schematic's termination unit (5.06 um, 39.2 fF) was one unit less an estimated 23 fF of
  top-plate parasitic. The drawn core extracts 43.1 and 43.5 fF of wiring on the two top plates
  (mostly TopMetal1 edges over the grounded plates and the TopMetal2 strap between each array's
  two blocks) and about 2 fF of switch junctions, so the termination is now 3.4 um (17.9 fF).
  A fine interleave of the two arrays was not drawn, because Magic charges about 0.25 fF of
  top-plate parasitic for every unit edge that faces another array's unit; the arrays are
  placed in four blocks (A, B, B, A) with grounded dummy columns between them, symmetric under a
  half turn, so both arrays and every bit share one centroid. The carry bench on cdac_pair alone
  reads every carry within 0.03 LSB at each corner on the extracted netlist.


Compression by the top-plate parasitic
  With a full 62.5 fF termination unit the boundary DNL was 0.37 LSB at tt, because the array's
  own top-plate parasitic is about 23.3 fF (0.58% of C_total: straps and shield 18 fF, C_XY 3 fF,
  switch junctions 2 fF), over its 0.4% share. The termination unit was made smaller by the
  nominal C_p (5.06 um square, 39.2 fF). The remaining compression was under 0.015 LSB at every
  corner. That unit and these figures belong to the first build, on the schematic. The
  termination was later trimmed against the extracted C_p to 3.4 um, 17.9 fF (see termination
  against the extracted top-plate parasitic).

Tree sizing
  The first trees (6, 8, 12 and 16 um by level) connected in 70 ns at ss_cold, far inside the
  437 ns connect phase. They were cut to 4, 6, 8 and 12 um, which lowered the tap and gate load
  by 30% and still connected within 91 ns. These figures describe the tree before the bus mux was
  added. The tree keeps its 4, 6, 8 and 12 um levels, and each switch_tree now ends in a bus mux
  of 0.5 um long TGs (fine side 1 um, a half-size dummy of 0.5 um and coarse side 0.8 um) that
  puts the bus on the coarse tree from s1 to s10 and back on the fine tree at s11.

Leakage offset on the buses at ff_hot
  Subthreshold leakage of the off branches of a tree flows through its on path and leaves a
  static offset of 0.093 LSB at segment 0, falling to zero at segment 15, and changing by at
  most 0.013 LSB between segments. It is left in the design and belongs in the model's tap
  parameters. These figures were read on the first build, with a string of 245 ohm units and no
  bus mux.

Level shifters and handover driver
----------------------------------

Handover charge of the first sizing
  The first handover driver (2 um NOR PMOS, 1 um / 2 um inverters) left 3 fC on the buffer node
  during the float (0.59 fC*ns) and a -0.31 LSB step on the new array. The complement line leads
  the gate line by one inverter, so the outgoing switch's dummies formed while it still
  conducted. A strong NMOS in the gate inverter, a slower complement rise and wider NOR devices
  cut the float from 0.20 ns to 0.15 ns and the step to under 0.13 LSB.

Handover spike at VOUT
  At every code VOUT dipped 0.20 to 0.26 LSB about 3.6 ns after each period started, against a
  handover share of 0.1 LSB. The opening switch's gate falls from 3.6 V to 0.7 V in about 100 ps,
  and the VIN-side half of its channel charge (about 1.5 fC) lands on the buffer node, which has
  only 14 to 15 fF of its own at these speeds because the input pair sits behind the 20 kOhm
  resistor. The dummies took their gate from an inverter on the switch gate and crossed mid-rail
  50 to 64 ps late, so VIN dipped by about 107 mV at ff_hot before they took the charge back,
  and the closing switch's channel formed 30 ps before its own dummies released theirs. The
  uncancelled charge times the float (0.002 to 0.038 fC ns) did not tell the first driver from a
  good one, and what matters is the dummy gate's timing against its own switch gate. Measured on
  a block bench of the analog core with static logic lines at ff_hot and code 0: a float cut
  from 129 to 103 ps left 0.23 LSB, 5 fF more on VIN 0.21 LSB, and no sizing of the old dummy
  inverter brought the lag under 33 ps (0.18 LSB at best). The dummy driver now takes its PMOS
  gate (6 um) from the NOR output, two stages ahead of the switch gate, and its NMOS (2 um) from
  the switch gate, with a 0.4 um NMOS on the NOR output beside it, so the dummy gate crosses
  mid-rail within 12 ps of the switch gate on both edges. The block bench gives 0.034, 0.044 and
  0.051 LSB at ff_hot, tt and ss_cold. The optimum is narrow: the 0.4 um NMOS at 0.6 um gives
  0.083 LSB and the dummy NMOS at 1.5 um 0.17 LSB. The float grew to 160 to 220 ps, as the 6 um
  PMOS loads the gate line, and every handover still breaks before it makes.

Time step collapse at ss_cold start-up with the new dummy driver
  With the dummy driver above, the start-up bench's whole-circuit ramp at ss_cold stopped on a
  time step too small at 0.37 us, with VDDH near 1.1 V. Three small changes each let it run
  through (the 0.4 um NMOS at 0.6 um, 4 fF on the dummy gate line, 3 fF on the NOR output). The
  NOR output now drives the 6 um dummy PMOS as well as the first inverter, so its wire estimate
  was raised from 1.5 to 3 fF for about 30 um of Metal1 and Metal2, which runs through and keeps
  the spike at 0.035 LSB at ff_hot and 0.054 LSB at ss_cold on the block bench.

Shifter too slow under the handover driver
  With 2 um long latch PMOS the shifted select took 7.9 ns at ss, VDDH 3.0 V, 85 C. They are now
  1.5 um long, which gives 6.1 ns there and still flips at VDD 0.9 V with VDDH 3.6 V, -40 C, slow
  NMOS against fast PMOS. A 1 um length failed to flip at VDD 0.85 V.

Clock counted twice by the logic
  An input bridge with separate low and high thresholds (0.4 V and 0.8 V) passed an unknown level
  inside each CLK edge, and the Verilog counted 0 to x and x to 1 as two rising edges. Both
  thresholds are now VDD/2.

Logic time unit
  The Icarus bridge advances in the Verilog time unit, which defaults to 1 s, so nothing moved.
  Both logic files carry a 1 ns / 1 ps timescale.

Path of the compiled logic
  ngspice lower-cases the sim_args string even inside quotes, so a path with capitals was not
  found and the logic ran with no ports, with only a warning. The benches link the compiled model
  into the run folder under a lower-case name.

Whole circuit
-------------

Failed operating point
  The whole circuit never reached a DC operating point (gmin and source stepping both fail),
  and ngspice fell back to a transient operating point that can leave the level-shifter latches
  undecided. Every whole-circuit bench now starts from zero with uic, so that the supplies and
  the bias come up through their source impedance with RST_N low, and every latch is set by the
  reset state.

Simulation rate
  The first whole-circuit run took about 40 CPU seconds per simulated microsecond. A transistor
  buffer on CLK turned every clock edge into a burst of short time steps in a circuit of about
  700 transistors, and a 0.5 ns print step capped the step size everywhere. The input pins now
  load only the logic's input bridge, the maximum step is 10 ns, the tree and bottom-plate lines
  are driven by inverter pairs, and the whole-circuit decks use reltol 1e-3 (the function bench
  at tt agreed with reltol 1e-4 within 0.001 LSB at every code, in half the time). The rate is
  now 7.1 CPU seconds per simulated microsecond, still over the 3 seconds of the plan. About
  half of the time steps are the restarts after the two clock edges of every 62.5 ns state, and
  each iteration evaluates about 600 PSP transistors. With KLU as the solver the function deck of
  the last full CI run takes 6.4 CPU seconds per simulated microsecond, run alone at tt; a
  maximum step of 20 or 40 ns in place of 10 ns cut the time points by 1% and the time by 4% at most,
  since the truncation error at trtol 1 sets the step. These figures are of the build before the
  coarse string, its coarse_tree (120 transistors) and the two bus muxes (12 each) were added.

Co-simulation port width
  ngspice's Icarus bridge keeps each Verilog port in one 32-bit word, and a 36-bit output port
  hung the run at the first output change. conv_ctrl_cosim therefore has one input vector and
  its output vector split into two ports of 18 bits that keep the bit numbers. The bridge lists
  every vector MSB first.

Settling reference taken in the wrong period
  The settle bench first took the final value in the last period of a code, when the idle array
  is already being reset to the next code. Its full-scale swing reaches the active top plate
  through C_XY (3 fF estimated, 0.075% of C_total) and moved the output by about 0.77 LSB, so
  the measured settling never ended. The final value is now read in the period before, when
  both arrays carry the same code. The coupling itself stays in the design and is what C_XY
  is budgeted against. The 3 fF was the first build's estimate, and the drawn core extracts about
  0.1 fF (see benches over the limit of one run).

Handover glitch at VOUT
  The first hold run at tt gave 1.67 LSB against 0.5 LSB, with a spike of about 1.5 LSB, under
  1 ns wide, at each handover. During the float the buffer node dips by about 14 mV (24 LSB), and
  the input pair's gate-source capacitance (30 um by 3 um devices) carries that dip through the
  common source to the feedback gate, which is VOUT. An rppd in series with the input gate now
  filters the glitch before the pair. It carries no DC current, so it adds no offset. In a 4.6 us
  run at code 0 the worst excursion fell from 1.64 LSB to 0.54 LSB with 20 kOhm and to 0.39 LSB
  with 40 kOhm. The resistor is not wholly outside the loop, because at the loop's unity-gain
  frequency the pair's Cgs lets the common source move the input gate, and 40 kOhm took the phase
  margin from 72 to 60 degrees at ff_hot. 20 kOhm was kept, with 65.5 degrees there. These margins
  are those of the build with the 8 kOhm zero-nulling resistor, before the output device was
  widened. Its thermal noise, about 18 nV per root hertz, is an estimate and adds roughly 0.09 LSB
  rms over the buffer's bandwidth. The glitch itself was made by the dummies of the incoming
  switch, which released their charge one inverter before the switch conducted; the dummies now
  follow their own switch gate (see the kick of the idle array, attempt 2). What is left is the
  outgoing switch's own charge in the few tens of ps before its dummies form.

Rails without decoupling
  With ngspice's trtol lifted to 7 for the co-simulation's devices, whole-circuit runs stopped on
  a time step too small a few ns after a handover, with the trouble on VDD or VDDH, both fed
  through 0.5 Ohm and nothing else. Each rail in the benches now carries 100 pF of the chip's
  decoupling at the macro. That cured the run in which it first showed, but two of nine runs of
  the next full pass (dnl at ss_cold after 9.5 us, hold at tt after 77.5 us) still stopped a few
  ns after a handover, so the forced trtol of 1 was kept. With xtrtol=7 and reltol 5e-4, 17% faster than trtol 1
  on one function run, the function and hold runs at tt stopped the same way. The decoupling
  stays, since a hard macro never sees a bare source.

KLU outside the whole-circuit transients
  With KLU set in the global options the stability bench found no unity-gain crossing at
  ss_cold and ff_hot: its operating point at ss_cold put the feedback node at 0.017 V against an
  output of 3.0 V across the loop's break inductor. KLU is now set in the transient decks alone.
  In the start-up bench's block runs KLU lost the held operating point of the stopped bias and
  the time step on the decoupled VDD at ss_cold, and with the start-up fault planted the whole
  circuit's 1 us ramp stopped on a time step too small at ss_cold, which signoff counts as no
  catch; that bench keeps the sparse solver. Its 1 ms ramp then stopped on a time step too small
  at 229 us at VDD 1.08 V, VDDH 3.6 V, -40 C (a crossing, in `make crossings`); its block runs now
  take trtol 1, as the whole circuit does, and give 1.08 us there.

Benches over the limit of one run
  The first cut held each of 50 codes for four periods, 204 us of the whole circuit a corner,
  about 23 minutes when idle against signoff's 30-minute limit for one run, and loaded machines
  passed it. The two codes of a boundary differ by one LSB, so the buffer-node memory between
  them is 0.01 LSB: each pair is now held for five periods (the lower code three, read in the
  second and third, the upper code two, read in the first and second), so each code is still
  read on both arrays. The upper code's second reading carries the lean towards the next pair
  through C_XY, at most 64 codes of swing, which the extracted 0.1 fF makes 0.002 LSB. The
  carries of segments 0 and 15 moved to the carry bench on cdac_pair alone, which reads all
  three segments' carries on the extracted arrays in 98 us of that block; the whole circuit
  keeps the carries of segment 7. The run is now 97.5 us a corner. The hold bench, eight codes of
  13 periods (105.5 us), took 17 minutes a corner in a loaded CI run, so it runs as two benches of
  four codes: hold (511, 512, 526 and 544), which the locked row judges, and hold_ends (0, 43, 981
  and 1023), which the project's own row hold_string_ends holds to the same limit.

Supply bench ran twice
  The supply deck held both a .tran card and a control block with run, so ngspice ran the
  transient twice and the second run reopened the logic's simulation, which cannot be reused.
  The deck then had no control block; now that it also writes the record that shows the logic
  ran, it has the control block and its tran alone, and no .tran card.

Mid-scale runs of the output path
  The trim search and the production trim run the output path alone (string, arrays, shifters,
  handover driver, bias, buffer and trim) at code 512, where the trees and bottom plates stand
  still. A sequence that started from zero at 0.3 us ran while the bias was still settling, and
  the buffer's input capacitance changing with it drooped the output by 1 LSB within a period.
  Started from zero, the bias took about 3 us to settle within 0.02 mV at the output, and the
  array released during that time spoiled the next period through the buffer-node memory, so
  each run spent about 3.5 us before its first reading. Initial conditions on the bias and
  buffer nodes from an operating point of those blocks did not shorten it, because the zero start
  of every other node pulled the bias away at once. The runs now start from the operating point
  of the whole path, with both arrays in reset and the bias running, and read from the first
  period: at -40 C the first four readings agree within 0.01 mV, and with readings taken after a
  4 us start from zero within 0.03 mV. A first try at that start failed to converge at -40 C,
  with the arrays' release scheduled before time zero.

  Supply steps placed on the handover edges, and shifter inputs driven straight from a slow
  source, stopped some mismatch samples on a time step too small. The supply steps now ramp
  just after a handover (see supply steps read on an array that held through them), the shifters
  take their inputs from kit buffers as in the whole circuit, each rail carries the chip's
  decoupling, and the runs use the whole circuit's reltol 1e-3 with trtol 1 (ngspice's value for
  the whole circuit, where the co-simulation sets it) and 10 ns steps, in place of reltol 1e-4
  with a 2 ns step limit. At the default trtol of 7 one run at VDD 1.08 V, VDDH 3.6 V, 85 C stopped
  on a time step too small a few ns after a handover; trtol 1 and reltol 1e-4 both carried it, and
  agreed within 0.01 LSB.

Kick of the idle array through the shared taps
  The first cut missed the hold row at every corner on the schematic (1.22, 0.69 and 1.87 LSB
  at tt, ss_cold and ff_hot), worst at codes 511 to 544: the idle array's switch edges put
  charge through its tree into taps that the active array shares, and the active array follows
  them. Three attempts were made, each on the extracted arrays.

  1. Bottom-plate TGs cut from 0.5 to 0.15 um a unit, conv_ctrl changed so that at s1 only the
     bits on hi leave it (at array code 0 no bottom-plate switch moves), and a half-size hv dummy
     on the lo side of each reset switch, driven from its shifter's complement output. The hold
     bench at tt gave 0.60 LSB at code 511 and 0.36 to 0.40 LSB at the other codes. The s2 and
     s7 excursions at code 512 fell to 0.07 LSB each. The rest was a step of about 0.37 LSB at
     every handover, and at code 511 the s2 edge (0.59 LSB).
  2. The handover driver gave each dummy pair its gate one inverter before its switch, so the
     incoming switch's dummies released their charge onto the floating buffer node, which has
     only a few fF while both switches are open (the 20 kOhm resistor hides the input pair). The
     dummies now take their gate from an inverter on their own switch gate. The handover step at
     the buffer input fell from 0.21 to under 0.02 LSB at tt, and the arrays now differ by under
     0.02 LSB. At ff_hot the hold bench gave 0.82 LSB at code 511 and 0.54 LSB at 544, with the
     other codes at 0.21 to 0.31 LSB.
  3. At code 511 the s2 edge moves the idle array's own parasitics (about 130 fF of bottom
     plates and 45 fF of top plate to ground) by a segment, 6.6 fC, from the lo tap within a few
     ns. The excursion that the active array sees has an area of the string's Thevenin
     resistance times that charge, whatever the edge rate, and the buffer answers to the area
     over its 30 ns time constant, so neither slower edges nor a few pF on a tap help. The string
     was halved to 2 kOhm (about 300 uA from the reference). The hold bench at ff_hot gave
     0.42 LSB at code 511, 0.28 LSB at 544 and 0.21 to 0.22 LSB at the other codes, where what
     is left comes at the handover (a dip of about 80 mV for under 0.1 ns at the buffer node).

  With the 2 kOhm string, code 511 kept less than the 20% margin at ff_hot, and the charge of
  the idle array's parasitics at s2 and the handover residual set it. The string of attempt 3
  belongs to that build. The fine string is now 8 kOhm in 500 ohm units (rppd 3.9 x 7.24 um,
  75 uA from the references). The idle array's buses are put on a private 32 kOhm coarse string,
  ref_coarse, through a coarse_tree of 6 um switches and the bus mux in each switch_tree from s1
  to s10, and go back to the fine tree at s11, so the fine taps supply only the residual. In the
  full CI run of commit 6f15b86 the hold bench reads 0.045, 0.045 and 0.053 LSB at tt, ss_cold and
  ff_hot for codes 511 to 544, and 0.059, 0.078 and 0.053 LSB for codes 0, 43, 981 and 1023, with
  103.7 uA from the references.

Bus mux balanced on a 1 pF bus
  The first bus mux (fine side 2 um, dummy 1 um, coarse side 2.2 um) was balanced on a block
  bench with 1 pF on each bus, where the charges at s1 and s11 came to under 0.5 fC. In the hold
  bench at ff_hot on the extracted arrays the s11 edge still moved T8 by 2.7 LSB and VOUT by
  0.13 LSB at code 512. At array code 0 the bus sees only the top plate's parasitic in series
  with the array, about 0.2 pF, so less of the coarse side's charge stays on the bus when it
  opens and the fine side draws the difference from the taps. The share moves with the code, so
  no width balances every code. Every mux device was made smaller instead. Short runs of codes
  512, 526, 544, 43 and 981 on the extracted arrays gave an s11 excursion at VOUT of 0.06 LSB with
  a 1.2 um coarse side, 0.03 LSB with 1.0 um and under 0.01 LSB with 0.8 um at ff_hot (fine side
  1 um, dummy 0.5 um), and at most 0.04 LSB at ss_cold with 0.8 um. A 0.6 um coarse side
  overshot to 0.04 LSB at codes 526 and 544.

Coarse connect slower than planned
  The plan gives the coarse bus a time constant of about 35 ns, so that the connect settles to
  1 mV within s9 and s10 at ss_cold. The coarse string alone looks like about 16 kOhm at
  mid-string, since both buses draw on neighbouring taps, and a block bench of coarse_tree and
  the mux with 1 pF on each bus gave 47 to 48 ns at P9 to P11 with a 2.2 um coarse side, and
  1 mV after 185 ns at segment 10 with the 0.8 um coarse side against the 125 ns of s9 and s10.
  What is left at s11 is drawn from the fine taps, and the fine side settles it within s11 to
  s15. In the hold bench's short runs at ss_cold the s11 excursion at VOUT stays at 0.04 LSB or
  less. A stiffer coarse string would cost reference current, which is held at 120 uA.

Supply steps read on an array that held through them
  At ff_hot the trimmed offset of one seed reached 2.10 LSB against 2 LSB. The trim runs stepped
  both rails in the middle of a period and read the array that had held its charge through the
  step: a VDDH step of 0.6 V reaches that floating top plate through the handover switch's gate
  and moved the reading by about 1.5 LSB, which the arrays prepared after the step do not show. A
  step now ramps just after a handover, so the idle array takes its charge at the new supplies
  before it is read, and the array held through the step is not read. The same seed then reads
  0.82 LSB at worst, with each further supply pair read on one array. The runs read both rails at
  their minimum and at their maximum: after the arrays had taken their charge at each pair, the
  offset fell by 0.4 LSB for VDDH 3.0 to 3.6 V and by 0.1 LSB for VDD 1.08 to 1.32 V (that seed at
  85 C), so the crossed pairs lie between. The trim runs now hold each further supply pair for
  three periods and read the last two, one on each array (see trim runs merged).

Trim step the same at every temperature
  The first trim-step run changed the temperature with an option inside one control block after
  a .temp card, and ngspice kept the card's 27 C, so the three steps came out equal to six digits.
  Each temperature then had its own deck. The three temperatures are back in one deck, with
  ``option temp`` before each operating point and the trim sign changed by ``alter`` rather than a
  parameter and ``reset``: run against the three separate decks of the same sample (tt, sample
  1) it gave the same outputs to eleven digits and steps of 0.502, 0.501 and 0.500 mV at -40, 27
  and 85 C. The measurement fails unless the log shows two operating points at each temperature
  in that order.

Model and logic
---------------

Model low by a third of an LSB at the bottom of the string
  The first model bench at tt read the model 0.34 LSB below the transistors at code 63 and
  0.12 LSB above them at code 960, a gain error of about 0.05%. The taps came from the string
  alone, while in the macro the trim divider also hangs on VREFH and VREFL and draws its current
  through the references' 10 Ohm, which pulls each end about 0.1 mV towards mid-scale. The taps
  now come from the string with bias, buffer and trim in place, and the worst error fell to
  0.17 LSB (model bench, tt, extracted cdac_pair). What is left is an offset of about 0.1 LSB and
  0.06 LSB between the arrays, about the handover step to array a that the hold bench reads.

Model's memory of the last code too large at ff_hot
  At ff_hot the model still read 0.27 LSB below the core at code 63, and 0.06 LSB more on every
  code reached by a step of a segment than on one reached by a step of one LSB. The buffer node's
  capacitance was read by AC at 1 MHz, where the loop gain is about 5 and the input pair's gate
  does not yet follow its source; at 10 kHz it reads 27.3 fF against 30.9 fF, which is what a
  settled handover shares. With it the model bench read 0.11, 0.09 and 0.21 LSB at tt, ss_cold
  and ff_hot (full CI run of commit 7993da2). ff_hot keeps 16% of the limit, not 20%: there the
  core reads 0.21 LSB above the model at the bottom of the string, falling to 0.06 LSB at the top,
  on both arrays alike, and this run does not say which of the captured charge, the top plate's
  leakage over the held period or the buffer's offset at temperature carries it.

Array capacitance read through a closed reset switch
  The model's charge sharing needs each array's own top-plate capacitance, read as the AC
  current into the buffer node with that array handed over. With both reset switches closed, so
  that no top plate floated for the operating point, the reading was 1010 fF against about
  4000 fF, since the closed switch shunts the top plate to the bus. The array on the buffer node
  now has its reset open, and only the array off it stays in reset.

Reset switch opened for one state after reset
  In the first period after reset conv_ctrl drove the idle array's reset low in s1 and high again
  in s2, a switch edge on the shared taps that no code asked for. It showed in the waveforms of
  the reset test. s1 now keeps the reset as it is, which changes nothing in a running
  period, where the idle array's reset is already open. The logic bench checks every line after
  every edge against the period of the architecture and caught the old behaviour.

Whole-circuit time spent on clock edges
  Counting time points by CLK state in the function and hold runs gave about 23 points in every
  state in which no line moves, the same at every corner: the four corners of each clock pulse
  restart the time step, and at trtol 1 it grows back only by doubling. A static run of the
  analog core without the clock source took 6 points a state. conv_ctrl reads only CLK, RST_N and
  CODE, which every bench drives from sources, so its lines do not depend on the analog circuit.
  The dnl, settle, hold, hold_ends, crossed and supply benches now take conv_ctrl's lines from
  an Icarus run of the RTL under the bench's own clock, reset and code (tools/logic_trace.py,
  built by make), as sources with the co-simulation's 80 ps edges into the same kit-cell drivers,
  and simulate the analog core alone. The settle run at ss_cold took 58 s against 100 s, with
  5889 time points against 9990. Against the co-simulated decks: settling 1.0731 us against
  1.0745 us and the lean 0.0995 LSB against 0.1001 LSB (settle, ss_cold), hold 0.3071 LSB against
  0.3075 LSB (hold, tt), each on the extracted arrays. The replayed edges come 0.4 to 1.1 ns
  earlier than the co-simulation's, which sees the CLK crossing only at its next time point. The
  function and start-up benches keep the live co-simulation, so the whole circuit with its logic
  still converts at every corner.

Trim runs merged
  Each trim sample ran seven ngspice processes. The -40 C and 85 C runs of the output path are
  now one deck with two transients, the temperature set by ``option temp`` before each. The trim
  step, which stayed between 0.498 and 0.509 mV over 120 seeds at the three corners, is read once
  a corner by a bench of its own. A sample takes three processes, and a 20 ns step limit in place
  of 10 ns read the same outputs within 0.1 uV in 7% less time. In that build the 27 C run after
  the trim read one array at nominal supplies, as every other reading did. The trim bench now
  reads both arrays at every supply and temperature point, each after it has taken its charge
  there, and judges the worse of the two. The trim search takes the mean of the two arrays, as
  the production trim does.

INL from AC bit weights
  The first INL bench read each seed's bit weights as the AC division at the floating top plate
  and left the reset charge out, so its figure came from no clocked run of the switches. It now
  takes pedestals and weights from the same clocked run of cdac_pair alone as the model bench, in
  the seed's mismatch draw, at about 4 s a seed; the first four seeds at tt read 0.01 to
  0.05 LSB less than with the AC weights.

Whole-circuit CPU after two-step charging
  The coarse string, the coarse tree and the two bus muxes raised the replayed whole-circuit
  rate by 27% (the settle deck at tt, 185 s against 146 s run side by side on the same machine),
  and reading both arrays in the trim bench added 25% to 48% to each sample (Newton iterations
  19,611 against 28,964 at tt). The replayed decks keep trtol at 1, as the co-simulation forces
  it, although no XSPICE device is left in them. At the default of 7 a short run of codes 981
  and 43 at ff_hot took 85 s against 152 s, with the hold figure within 0.004 LSB and the period
  ends within 0.02 LSB, and runs at ss_cold and at VDD 1.08 V with VDDH 3.6 V completed; but the
  hold and 100 Ohm hold benches at ff_hot then stopped on a time step too small 2 to 3 ns after a
  handover, so the default was dropped again. trtol 3 saved 18% on the short run and has not
  been run on every bench. The full CI run of commit 6f15b86 took 373 CPU minutes on 8 cores,
  against the 150 of the budget, and the budget is listed in signoff/pending.

First held code still settling at ss_cold
  With the handover part of the hold excursion printed apart, the first code of the mid-string
  and string-end hold runs read 0.097 and 0.110 LSB at ss_cold within 20 ns of a handover,
  against at most 0.059 LSB for every later code. Three periods after the first capture from the
  reset level VOUT was still 0.058 to 0.077 LSB below its settled value, so the window measured
  the buffer's settling, not the handover. The first code of each hold schedule is now held one
  period longer and judged from its fourth period.

Start-up counted from the ramp's start on a 1 ms ramp
  Counted from the start of the ramp, as the startup row says, the bias block on a 1 ms ramp
  read 427 to 486 us, nearly all of it the ramp itself (the bias is within 5% once VDDH reaches
  about 1.5 V). The row's figure is now the slower of the 1 us ramp, from its start, and the
  stopped bias, from its release. The 1 ms ramp is judged by the project row startup_slow_ramp
  from VDDH reaching 3.0 V, so that a bias that starts only late on a slow ramp still fails. The
  planted fault startup_pull_on_vbn still fails the startup row (10 us at ss_cold).

Reference sweep read from the console
  The first reference sweep took its figures from the line that signoff prints for the run,
  which is cut after thirty figures, and recorded all three runs as failed although each ran
  through. tools/reference_sweep.py now reads each run's post.log and wrote the record again
  from the same runs (`--from-runs`).

Hold windows after two periods
  The hold bench was tried with two periods before the ten that it judges, for every code but the
  first. At ff_hot codes 526 and 544 then read 0.34 and 0.37 LSB against 0.25 and 0.28 LSB: the
  first handover of the window leaves an array that still remembered the code before, about
  0.1 LSB off. The bench keeps three. The measurement had taken the window as the last ten
  periods of each code, which the crossed-supply bench, whose codes are held six periods, put
  before the start of its record: its read failed in the full CI run of commit 22cd42a. The
  window is again the fixed three periods after each code's start.
