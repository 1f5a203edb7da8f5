Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures
are from the schematic with estimated wire loads.

Bias and buffer
---------------

Folding sinks in triode
  The first sinks (40 um / 8 um over a 0.35 V degeneration drop) ran at Vds 0.38 V against a
  Vdsat of 0.375 V. They were widened to 60 um / 6 um, the degeneration cut to 0.2 V, and the
  NMOS cascodes doubled to 20 um.

Phase margin of 61 degrees at ff_hot
  The long PMOS mirror (16 um / 8 um) put about 1 pF on its gate node, a pole near 5 MHz. The
  mirror was cut to 12 um / 6 um and the zero-nulling resistor raised from 6 kOhm to 8 kOhm,
  which gives 72 to 76 degrees at every corner and at both ends of the input range.

Slew of 2.9 V/us at ss_cold
  With Cc = 4 pF the tail current slewed the first stage too slowly. Cc was cut to 3 pF, which
  gives 4.0 V/us at ss_cold with the phase margin still above 72 degrees.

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
  6 um and the VCP diode from 1 um to 1.6 um. The systematic offset is now under 0.15 mV.

Offset sigma of 1.17 mV
  About 0.6 mV came from the mismatch of 2 um wide rppd degeneration resistors. Widening them to
  4 um brought the sigma to 1.00 mV over 30 seeds at tt.

String, trees and arrays
------------------------

Compression by the top-plate parasitic
  With a full 62.5 fF termination unit the boundary DNL was 0.37 LSB at tt, because the array's
  own top-plate parasitic is about 23.3 fF (0.58% of C_total: straps and shield 18 fF, C_XY 3 fF,
  switch junctions 2 fF), over its 0.4% share. The termination unit was made smaller by the
  nominal C_p (5.06 um square, 39.2 fF). The remaining compression is under 0.015 LSB at every
  corner. The termination must be trimmed again against the extracted C_p.

Tree sizing
  The first trees (6, 8, 12 and 16 um by level) connected in 70 ns at ss_cold, far inside the
  437 ns connect phase. They were cut to 4, 6, 8 and 12 um, which lowers the tap and gate load
  by 30% and still connects within 91 ns.

Leakage offset on the buses at ff_hot
  Subthreshold leakage of the off branches of a tree flows through its on path and leaves a
  static offset of 0.093 LSB at segment 0, falling to zero at segment 15, and changing by at
  most 0.013 LSB between segments. It is left in the design and belongs in the model's tap
  parameters.

Level shifters and handover driver
----------------------------------

Handover charge of the first sizing
  The first handover driver (2 um NOR PMOS, 1 um / 2 um inverters) left 3 fC on the buffer node
  during the float (0.59 fC*ns) and a -0.31 LSB step on the new array. The complement line leads
  the gate line by one inverter, so the outgoing switch's dummies formed while it still
  conducted. A strong NMOS in the gate inverter, a slower complement rise and wider NOR devices
  cut the float from 0.20 ns to 0.15 ns and the step to under 0.13 LSB.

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
  each iteration evaluates about 600 PSP transistors.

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
  is budgeted against.

Handover glitch at VOUT
  The first hold run at tt gave 1.67 LSB against 0.5 LSB, with a spike of about 1.5 LSB, under
  1 ns wide, at each handover. During the float the buffer node dips by about 14 mV (24 LSB), and
  the input pair's gate-source capacitance (30 um by 3 um devices) carries that dip through the
  common source to the feedback gate, which is VOUT. An rppd in series with the input gate now
  filters the glitch before the pair. It carries no DC current, so it adds no offset. In a
  4.6 us run at code 0 the worst excursion fell from 1.64 LSB to 0.54 LSB with 20 kOhm and to
  0.39 LSB with 40 kOhm. The resistor is not wholly outside the loop, because at the loop's
  unity-gain frequency the pair's Cgs lets the common source move the input gate, and 40 kOhm
  took the phase margin from 72 to 60 degrees at ff_hot. 20 kOhm was kept, with 65.5 degrees
  there. Its thermal noise, about 18 nV per root hertz, is an estimate and adds roughly 0.09 LSB
  rms over the buffer's bandwidth. The glitch itself is made by the dummies of the incoming
  switch, which release their charge one inverter before the switch conducts. Removing it at the
  source is open work on the handover driver.

Rails without decoupling
  With ngspice's trtol lifted to 7 for the co-simulation's devices, whole-circuit runs stopped on
  a time step too small a few ns after a handover, with the trouble on VDD or VDDH, both fed
  through 0.5 Ohm and nothing else. Each rail in the benches now carries 100 pF of the chip's
  decoupling at the macro. That cured the run in which it first showed, but two of nine runs of
  the next full pass (dnl at ss_cold after 9.5 us, hold at tt after 77.5 us) still stopped a few
  ns after a handover, so the forced trtol of 1 was kept; the decoupling stays, since a hard
  macro never sees a bare source.

Supply bench ran twice
  The supply deck held both a .tran card and a control block with run, so ngspice ran the
  transient twice and the second run reopened the logic's simulation, which cannot be reused.
  The deck now has no control block.

Mid-scale runs of the output path
  The trim search and the production trim run the output path alone (string, arrays, shifters,
  handover driver, bias, buffer and trim) at code 512, where the trees and bottom plates stand
  still. A sequence that started at 0.3 us ran while the bias was still settling, and the
  buffer's input capacitance changing with it drooped the output by 1 LSB within a period. Both
  arrays are now held in reset until s7 of the period before the sequence starts at 1.2 us. The
  array that drives the first period was released while the bias was still starting (with a
  start at 0.8 us it read 40 mV low at -40 C), and the second period keeps 1% of that through the buffer-node
  memory, so the first supply pair is read in the third period (and the fourth, where both
  arrays are wanted). At -40 C and 85 C these readings agree with a start at 4 us within
  0.03 mV (0.05 LSB). Supply steps placed on
  the handover edges, and shifter inputs driven straight from a slow source, stopped some
  mismatch samples on a time step too small; the supply steps now ramp in the middle of a period,
  the shifters take their inputs from kit buffers as in the whole circuit, and each rail carries
  the chip's decoupling (see rails without decoupling), which let these runs go from reltol 1e-4
  with a 2 ns step limit to the whole circuit's reltol 1e-3 with 10 ns. On a cold run at -40 C
  the readings moved by at most 0.03 mV (0.05 LSB) and the run took 37% less time.

  Two shorter starts failed. An operating point in place of the zero start did not converge at
  -40 C (a singular matrix inside the string's resistors), and initial conditions on the bias
  and buffer nodes from an operating point of those blocks alone were lost at once, because the
  supplies and every other node of the zero start pull the bias away and it then settles at its
  own rate. Setting the buffer node to mid-scale at the start did not help either, since the
  error of the first period comes from its array's charge and not from the node.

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

  Code 511 keeps less than the 20% margin at ff_hot: the charge of the idle array's parasitics
  at s2 and the handover residual set it.

Trim step the same at every temperature
  The first trim-step run changed the temperature with an option inside one control block after
  a .temp card, and ngspice kept the card's 27 C, so the three steps came out equal to six digits.
  Each temperature now has its own deck with its own .temp, and the measurement fails unless
  the log shows the run at that temperature.
