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
  load only the logic's input bridge and the maximum step is 10 ns, which brought the rate to
  RATE_PLACEHOLDER.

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
