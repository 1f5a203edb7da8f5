Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below gives the failing case worked through the plan, its severity, the fix
that was made, and the bench or run that covers it. Severity is *high* where the case breaks a
binding row, *medium* where it eats a large share of a budget, and *low* otherwise. Figures are
from the schematic (every analog block on transistors, conv_ctrl in d_cosim) and name their run.
A finding whose run belongs to the drawn core says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A low-voltage TG as the top-plate reset switch needs about 1 um channels at ss_cold, and the
       charge it leaves follows V(k), so the captured charge at segments k and k+1 differs by 0.27 to
       0.5 LSB, straight onto boundary DNL.
     - high
     - One sg13_hv NMOS reset switch (W 0.5 um, L 0.6 um) whose gate swings 0 to VDDH through a
       level shifter, so its overdrive barely changes over the 0.6 V span.
     - dnl bench, all 15 boundaries, each array on its own. In the full CI run the worst boundary DNL of either array is 0.023, 0.063 and 0.096 LSB at tt, ss_cold and ff_hot, on the extracted arrays.
   * - R2
     - Top and bottom reset switches opening in the same state share the bottom switches' charge
       onto the floating top plate: about 0.53 LSB of boundary DNL, different on each array.
     - high
     - Bottom-plate sampling. At s7 only the top-plate switch opens, at s8 the bits that are 1
       leave lo, and at s9 they reach hi (break before make), all in whole CLK states of conv_ctrl.
     - dnl bench and the phase order printed by the control in that run. In the full CI run the idle array's top-plate reset opens 438 ns into the period (s7), bit 5 leaves lo at 501 ns (s8) and reaches hi at 563 ns (s9) at every corner, and the DNL is as in R1.
   * - R3
     - The idle array's reset and connect kick the shared taps. At code 43 the dip at VOUT is about
       0.36 LSB with a 16 kOhm string.
     - high
     - ref_string was about 4 kOhm in all, so R_unit * C_total is under 1 ns and the kick ends long
       before the buffer follows; it was 2 kOhm in the first complete build (R16) and is 8 kOhm with two-step charging (R26). The trim pairs take their gate step from a divider of their own.
     - hold benches at codes 0, 43, 511, 512, 526, 544, 981 and 1023. The first cut missed the row (1.22, 0.69 and 1.87 LSB at tt, ss_cold and ff_hot), because the trees' on resistance, not the string's, sets the length of the kick. After the changes under R14 to R18 and a 2 kOhm string the full CI run of the first complete build held within 0.31, 0.22 and 0.42 LSB; with two-step charging (R26 to R35) the full CI run of commit 6f15b86 holds within 0.045, 0.045 and 0.053 LSB, on the extracted arrays.
   * - R4
     - The interleaved arrays' top-plate straps run side by side, and 60 fF between them moves the
       active output by about 1 LSB when the idle array resets.
     - high
     - Grounded shields between the straps and C_XY under 0.08% of C_total. The schematic carries
       an estimated 3 fF between the top plates.
     - C_XY read from the extracted cdac_pair: 0.005 fF from top plate to top plate and 0.09 fF
       from VIN to each top plate. The hold and dnl benches run on the extracted arrays.
   * - R5
     - The period table let the array just prepared open its switch and the old array close again,
       so the fresh code never drove and VOUT was pulled 63 LSB towards the stale array.
     - high
     - Roles are named from s0. At s0 conv_ctrl toggles the array select, the old array's handover
       switch opens and then the prepared array's closes.
     - function bench (the select toggles every period) and hold bench. In the full CI run the walking codes land within 0.067, 0.093 and 0.076 LSB of the line at tt, ss_cold and ff_hot.
   * - R6
     - A break-before-make gap made before the level shifters is spoiled by their skew, several ns
       at ss_cold, so at code 0 the switches make before they break.
     - high
     - One shifter carries the select, and handover_driver (a cross-coupled sg13_hv NOR pair on
       VDDH) lets one gate rise only once the other is below vin + Vt. Each gate and its dummies
       are driven from one hv inverter.
     - hold bench, which prints the handover glitch at the buffer input. In the full CI run the switches break before they make at every corner. The buffer node dips by up to 182 LSB for under 0.1 ns in each gap, and the net step at the buffer input is at most 0.071 LSB (R18). A 20 kOhm input resistor keeps most of the dip from reaching VOUT through the input pair.
   * - R7
     - Replica pairs driven with 37.5 mV sit on the tanh shoulder and lose 0.64 LSB of a full trim
       at -40 C, which takes the trimmed offset to 2.27 LSB.
     - medium
     - The trim divider step is 1/64 of the reference span (9.4 mV) and gm_in/gm_unit = 18.75.
     - trim bench, which prints the step at -40 C, 27 C and 85 C with both supplies stepped. In the full CI run the step over 40 seeds at tt is 0.502 to 0.507 mV at -40 C, 0.501 to 0.506 mV at 27 C and 0.500 to 0.505 mV at 85 C, and no sample spreads by more than 1.9% over temperature at any corner. The trim step is now read at VDDH 3.3 V only.
   * - R8
     - A full-scale step at ss_cold must settle within 1.5 us of the first handover, and that window
       ends on the idle array's reset, whose excursion reaches VOUT through C_XY.
     - medium
     - C_XY under 0.08% of C_total and the buffer-node memory under 0.9% (C_in under 36 fF).
     - settle bench at ss_cold, on the extracted arrays. In the full CI run it settles in 1.07 us,
       and the extracted C_XY is under 0.1 fF.
   * - R9
     - The handover gap on the VDD side lets the buffer input float up to 10 ns with 19 mV across
       48 fF, about 3 LSB against a 0.15 LSB share.
     - high
     - As R6.
     - As R6.
   * - R10
     - The bench table assumed 1 CPU second per simulated microsecond, where a circuit of about 800
       transistors runs at 5 to 10, so CI would take 1.6 to 3 hours.
     - high
     - 14,400 CPU seconds in all, 3 CPU seconds per simulated microsecond measured on the first
       deck, four runs a trim sample with the supplies stepped inside a run, and production DNL
       from block runs.
     - The measured rate and the CI wall time in the README, and R22. In the last full CI run CI took 167 CPU minutes and 29 minutes on 8 cores, over the 150 CPU minutes budgeted, at 6.4 CPU seconds per simulated microsecond of the whole circuit; the README says what is left.
   * - R11
     - C_XY at 0.15% of C_total with the idle array's 63 LSB swing moves the output by 0.093 LSB,
       taking the hold sum to 0.54 LSB.
     - medium
     - C_XY under 0.08% of C_total.
     - hold bench on the extracted arrays, with C_XY under 0.1 fF from the extraction (R23).
   * - R12
     - The two codes of a boundary may be read on different arrays, and the A/B difference then
       adds up to 0.15 LSB, taking the DNL sum to 0.65 LSB.
     - medium
     - MSB-carry share cut to 0.05 LSB and A/B given 0.15 LSB. The dnl bench holds each code for
       four periods, so that it is read on both arrays, and prints each array and the cross-array
       figure.
     - dnl bench. In the full CI run the cross-array DNL is 0.025, 0.064 and 0.095 LSB, and the two arrays differ by at most 0.056, 0.071 and 0.014 LSB at the same code, at tt, ss_cold and ff_hot (0.20 to 0.22 LSB in the first cut, see R18). The dnl bench now reads each pair of codes in five periods, each code on both arrays.
   * - R13
     - A trim divider on VDDH moves the trim step with the rail by 20%, so a full trim of 12.8 LSB
       changes by 1.3 LSB across 3.0 to 3.6 V.
     - medium
     - The trim divider runs from VREFH to VREFL, and its current is reported as the reference's.
     - trim bench, whose supply steps move VDDH across its range. In the full CI run the trimmed offset stays within 0.94, 0.90 and 0.88 LSB over 40 seeds at tt, ss_cold and ff_hot.

A second reading of the plan and the specification, with nothing simulated, added two cases.
Both held for the plan and are fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The rails may move apart (VDD 1.08 V with VDDH 3.6 V), where the shifters' cross-coupled PMOS
       is 25 to 60% stronger than at ss_cold while the hv NMOS still has a few hundred mV of
       overdrive. A stuck array-select shifter leaves one array on the buffer while it is reset,
       so VOUT collapses to the segment base, and no corner moves the rails apart.
     - high
     - level_shifter is sized at VDD 1.08 V, VDDH 3.6 V, -40 C with slow NMOS against fast PMOS,
       where it flips both ways with about 0.2 V of VDD to spare (block runs of the cell).
     - The project's own row hold_crossed_supplies: the whole circuit holding codes 1023 and 0 at
       ss_cold with VDDH raised to 3.6 V. In the full CI run it is 0.16 LSB (0.49 LSB in the first cut).
   * - C2
     - CODE was "sampled at the start of each period" and SYNC "high for the cycle in which CODE is
       sampled", which reads either as the edge entering s0 or the edge leaving it. A user who
       presents a code while SYNC is high loses it, or gets it one period late.
     - medium
     - CODE is captured on the rising CLK edge that ends the SYNC-high cycle, stated in the port
       table and implemented in conv_ctrl, where that edge also loads the idle array's segment.
     - Every clocked bench presents each code from half a period before that edge to half a
       period after it. The logic bench (tb/conv_ctrl_tb.sv) presents each code from 5 ns before
       that edge to 5 ns after it and leaves CODE unknown elsewhere, so a capture on any other
       edge shows as an unknown line; it reports 0 failures in 1348 checks.

Second review: the first cut and the change for the hold row
------------------------------------------------------------

The first cut met every row on the schematic but hold. The plan was changed for the idle
array's kick and reviewed again against the landed cells, with operating points, start-up and
loop gain run at the corners and at the crossings of the supply and temperature ranges. The
figures below name their run; *extracted* means the benches ran on the netlist extracted from
the drawn cdac_pair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The kick is switch charge, not array charge. At code 512 the idle array's bottom-plate TGs
       opening at s1 and closing at s2 moved T8 by about 5 LSB, VIN by 3.5 LSB and VOUT by 0.8 LSB.
     - high
     - TGs cut to 0.15 um a unit. conv_ctrl moves only the bits whose switch must change: at s1
       only the bits on hi leave it, so at array code 0 no bottom-plate switch moves at all.
     - hold bench, which prints the tap and VIN excursions beside VOUT for each code (extracted).
       In the full CI run the worst excursion is 0.31, 0.22 and 0.42 LSB at tt, ss_cold and ff_hot (code 511), and 0.17 to 0.22 LSB at codes 0, 43, 981 and 1023.
   * - R15
     - At array code 0 only the hv reset switch moves, at s2 and s7, and its charge had no dummy.
     - high
     - A half-size hv dummy on the lo_x side of each reset switch, driven from the complement
       output of the same shifter.
     - hold bench at code 512, which prints the s2 and s7 excursions apart (extracted). In the full CI run the s2 and s7 excursions at VOUT are 0.033 and 0.034 LSB at tt and 0.044 LSB each at ff_hot.
   * - R16
     - A bit that is 1 makes four TG transitions a period, all on the taps under the active array.
     - high
     - Not fixed by a dummy. The s1 and s8 edges (TG opening) are small; the s2 edge carries the
       charge of the idle array's own parasitics (about 175 fF moving by a segment, 6.6 fC),
       which flows from the lo tap and reaches the active array through the string. The string
       was halved to 2 kOhm (about 300 uA from the reference), which halves the taps' Thevenin
       resistance and with it every kick.
     - hold bench at code 511 (extracted). In the full CI run code 511 holds within 0.31, 0.21 and 0.42 LSB at tt, ss_cold and ff_hot, under the limit but with less than 20% margin at ff_hot; the attempts are in
       doc/design_notes.rst.
   * - R17
     - The connect charge flows from the hi tap into the lo tap, and near the string ends one of
       them is stiff.
     - medium
     - Code 526 added to the hold bench beside 43 and 981; the connect time constant is that of
       the tree and the 0.15 um TGs.
     - hold bench at codes 43, 526 and 981 (extracted). In the full CI run codes 43, 526 and 981 hold within 0.17, 0.17 and 0.17 LSB at tt and 0.21, 0.22 and 0.22 LSB at ff_hot.
   * - R18
     - The two arrays differed by up to 0.22 LSB at one code, and the handover step was 0.27 LSB at
       ff_hot.
     - medium
     - The source was the handover driver: each dummy pair switched one inverter before its own
       switch, so the incoming switch's dummies released their charge onto the floating buffer
       node. The dummies now take their gate from an inverter on their own switch gate, one stage
       after it, so a closing switch meets its dummies' charge with its array already on VIN.
     - hold bench, which prints the handover step for each direction (extracted). In the full CI run the step is 0.056 and 0.009 LSB (to a, to b) at tt, 0.071 and 0.012 LSB at ss_cold and 0.017 and 0.010 LSB at ff_hot, and the dnl bench finds the arrays within 0.056, 0.071 and 0.014 LSB of each other at the same code.
   * - R19
     - The buffer's output NMOS (6/1 um) left saturation at VOUT 0.25 V (Vdsat 0.31 V at tt,
       0.40 V at ff_hot), cutting the loop gain at ff_hot from 95 to 77 dB.
     - medium
     - Output NMOS 48/1 um, with the folding sinks (160/4 um, 2.25 kOhm), cascodes (60/1 um) and
       the compensation resistor (4.3 kOhm) resized to keep every device in saturation. At
       VOUT 0.25 V the output device keeps 59 mV over Vdsat at ff_hot (operating points of the
       buffer block), and the loop gain there is 96.7 dB.
     - stability bench at every corner (phase margin 70.5, 71.8 and 68.0 deg in the full CI
       run) and the function bench at code 0.
   * - R20
     - The bias started only on a ramp: with VDDH up, its zero-current state was stable.
     - high
     - A level-sensing start-up leg (0.46 uA sensing PMOS) that pulls VBP down while VBN is low
       and is cut off by VBN once the bias runs.
     - startup bench: a 1 us ramp of the whole circuit, a 1 ms ramp and a stopped bias on a
       steady supply, at every corner. In the full CI run the worst start is 1.11, 1.10 and 1.01 us at tt, ss_cold and ff_hot, and the planted fault (the start-up pull-down on VBN) fails the row at every corner.
   * - R21
     - The trimmed offset drifted by about 1.5 LSB over supply and temperature at ff_hot.
     - medium
     - The buffer's folding stack was resized for R19 (sinks 160/4 um with 2.25 kOhm). The trim
       bench now also reads the 27 C supply steps after the trim.
     - trim bench, 40 seeds at every corner. In the full CI run the worst trimmed offset is 0.94, 0.90 and 0.88 LSB at tt, ss_cold and ff_hot. Most of the 1.5 LSB drift of the first cut was a fault of the bench: it read an array that held its charge through a supply step (doc/design_notes.rst).
   * - R22
     - CI's CPU time could not hold: about 330 CPU minutes, and the dnl bench passed the 30-minute
       limit of one run.
     - high
     - Each bench budgeted from its measured rate: the dnl pairs are read in five periods instead
       of eight and the carries of segments 0 and 15 moved to cdac_pair alone; the hold bench runs
       as two benches of four codes, so no run of the whole circuit passes 106 us; the trim and
       production runs use the output path from its operating point, reltol 1e-3 with trtol 1 and
       10 ns steps, and read from the first period; the trim step is read at nominal VDDH only;
       KLU solves the transient decks. `set xtrtol=7` was measured and dropped, because with it
       (and with reltol 5e-4 as well) some whole-circuit runs stopped on a time step too small.
     - CI prints its CPU time; the README gives the last figure. The full CI run of commit 412a2a5
       took 131 CPU minutes against 150 budgeted, once the analog benches replayed conv_ctrl's
       lines (R25); the run before those changes took 167. With two-step charging the full CI run
       of commit 6f15b86 took 373 CPU minutes on this session's machine, over the budget (R35).
   * - R23
     - The active output leans towards the next code through C_XY: 0.38 LSB at code 512 read while
       the idle array takes 1023, with 3 fF estimated.
     - medium
     - Grounded dummy columns and TopMetal1 shields between the two arrays: the extraction gives
       0.005 fF from top plate to top plate and 0.09 fF from VIN to each top plate, about 0.002% of
       C_total, and no coupling from either array's bottom plates to the other's top plate.
     - settle bench, which prints the shift while the idle array takes a full-scale code
       (extracted). In the full CI run the shift is 0.10 LSB at ss_cold, against 0.77 LSB expected with the schematic's 3 fF.
   * - R24
     - A co-simulation that froze mid-run passed the hold row.
     - high
     - Every whole-circuit bench fails unless the shifted select toggled at every period boundary
       and SYNC pulsed exactly once in every period of the record.
     - tests/test_measure.py: records whose select stops at 4.5 us or 9.5 us, and whose SYNC
       stops or doubles, must fail; a frozen hold record must fail.

Third review: logic lines replayed from the RTL
-----------------------------------------------

To bring CI within its CPU budget the benches that judge the analog path stopped co-simulating
conv_ctrl and take its lines from an Icarus run of the RTL instead. The change was reviewed
against the co-simulated decks it replaces.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - A replayed deck could drift from what the macro's logic does: the lines are computed ahead
       of the transient, so a change of conv_ctrl, or a schedule whose clock, reset or code
       differs from the deck's, would go unseen by the analog benches.
     - medium
     - make builds the replayed decks from rtl/conv_ctrl.sv and the bench schedules, so a change
       of the RTL rebuilds them; the Icarus run applies the deck's own CLK, RST_N and CODE
       crossings with the input bridge's 20 ps, and the lines take the co-simulation's 50 ps and
       80 ps edges into the same kit-cell drivers. conv_ctrl reads nothing from the analog
       circuit, so no feedback is lost. Every replayed bench still fails unless the shifted
       select toggles at every period boundary and SYNC pulses once a period. The function and
       start-up benches keep the live co-simulation.
     - tests/test_logic_trace.py (a trace with a known answer, garbled and unknown traces, a
       broken RTL). Against the co-simulated decks: settle 1.0731 against 1.0745 us and hold
       0.3071 against 0.3075 LSB (ss_cold and tt, extracted); the replayed edges land 0.4 to
       1.1 ns before the co-simulation's.

Fourth review: two-step charging of the idle array
--------------------------------------------------

The first complete build met every row, but it bought the hold row with a 2 kOhm fine string
that drew 313 uA from the references. It was reviewed by reading its netlists, benches and
measurement code and by runs on the extracted arrays one corner at a time (R26 to R31), and
the change to two-step charging was then worked through by hand against the plan before any
design (R32 to R35). Figures in the last column come from the full CI run of commit 6f15b86,
on the extracted cdac_pair, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The references supplied 313 uA at tt against 144.7 uA from both rails, because the fine
       string had been halved to 2 kOhm to quiet the idle array's kick, and held code 511 at ff,
       -40 C, VDD 1.32 V, VDDH 3.6 V read 0.437, 0.465, 0.496 and 0.525 LSB with 10, 100, 200 and
       300 Ohm references.
     - high
     - Two-step charging: the idle array takes its reset, its reset switch's opening and its
       connect from a private 32 kOhm coarse string through one coarse tree, and the fine
       string is back at 8 kOhm. A row on VREFH's current and a hold row at 100 Ohm.
     - reference_current 103.7 uA out of VREFH at tt (and 103.7 uA into VREFL), against 313 uA before; hold_reference_100ohm 0.041 LSB at ff, -40 C, VDD 1.32 V, VDDH 3.6 V with 100 Ohm at each reference (codes 511 and 512); the sweep of make
       reference-sweep in doc/reference_sweep.md.
   * - R27
     - Hold was worst off the locked corners (ff, -40 C, both rails high), which the crossings
       table left out.
     - medium
     - The 100 Ohm hold row runs at that crossing.
     - hold_reference_100ohm, above.
   * - R28
     - The handover spike used 0.20 to 0.27 LSB of the 0.1 LSB handover share, and no bench read
       the float between the two handover gates.
     - high
     - The dummies of each handover switch take their gate from a split-input inverter: its PMOS
       from the NOR output two stages ahead of the switch gate, its NMOS from the switch gate, so
       the dummy gate crosses mid-rail within 12 ps of its switch gate on both edges and cancels
       in time as well as in charge. The float itself was not the lever (doc/design_notes.rst,
       handover spike at VOUT).
     - hold and hold_ends print the handover part (VOUT within 20 ns of s0) apart, held to
       0.1 LSB by the project rows hold_handover and hold_ends_handover, and the float from the
       recorded gates: the handover part is 0.045, 0.045 and 0.053 LSB (mid-string) and 0.052, 0.066 and 0.053 LSB (string ends) at tt, ss_cold and ff_hot, and the longest float 0.20, 0.25 and 0.19 ns, every handover breaking before it makes.
   * - R29
     - Every reading of the trim bench fell on array b.
     - medium
     - The trim bench reads both arrays at every supply and temperature point and judges the
       worse. The trim search takes the mean of the two, as the production trim does.
     - offset_trimmed 1.02, 0.97 and 0.95 LSB at tt, ss_cold and ff_hot, worst of 40 seeds over both arrays; the arrays differ by 0.04 to 0.16 LSB at mid-scale over the seeds.
   * - R30
     - The start-up figure counted from VDDH reaching 3.0 V, which dropped about 1 us of a 1 us
       ramp and read 0 on a 1 ms ramp.
     - medium
     - The row's figure counts from the start of the 1 us ramp and from the release of a stopped
       bias. On the 1 ms ramp most of the time from its start is the ramp itself, so that case
       is held to the same 5 us from VDDH reaching its minimum by the project row
       startup_slow_ramp.
     - startup 1.81, 2.05 and 1.55 us from the start of the 1 us ramp at tt, ss_cold and ff_hot; the stopped bias 1.11, 1.11 and 1.01 us from its release; the 1 ms ramp's bias is running when VDDH reaches 3.0 V at every corner (0 us).
   * - R31
     - The phase sequence was typed into conv_ctrl, the carry bench's generator, the model
       bench's array run and the model, and the committed decks had no rule that rebuilt them.
     - medium
     - conv_ctrl is the one source of the sequence. The carry bench, the model bench's and the
       production bench's array runs take their switch lines from an Icarus trace of the RTL
       (tools/logic_trace.py), the model keeps only the period and the select, and `make
       check-generated`, run first in CI, regenerates every committed generated file and fails
       on any difference.
     - CI's first step; the logic bench checks pre_a, pre_b and the coarse tree's segment after
       every edge (0 failures in the full CI run). Not yet done: the mid-scale path deck of the
       trim and production benches still places its select and reset edges by state number, as
       listed in signoff/pending.
   * - R32
     - With the fine string at 8 kOhm, the reset switch opening at s7 on the fine tree would put
       about 4 fC into T8 through about 2 kOhm: 0.27 to 0.45 LSB at ff_hot.
     - high
     - pre_x is high from s1 to s10 and falls once at s11, so the reset, its opening and the
       connect all happen on the coarse string. The release level reaches the output through
       C_p alone, which the model takes as a parameter (the coarse taps).
     - hold bench at code 512 with the s7 excursion printed: 0.002, 0.006 LSB at tt and ff_hot. The model's release term is
       under 1e-9 LSB at nominal; with the coarse string's mismatch (0.48 mV sigma at P8) it is
       about 0.01 LSB.
   * - R33
     - The mux's own edges land on the fine taps.
     - medium
     - A half-size dummy on the tree side of each fine-side switch in antiphase, pre_x switching
       once a period each way, and every mux device small (fine 1 um, dummy 0.5 um, coarse
       0.8 um), because the share of the coarse side's charge that stays on the bus moves with
       the code.
     - hold bench at codes 43, 512 and 981 with the s1 and s11 excursions printed: at ff_hot 0.011 and 0.004 LSB at code 43, 0.007 and 0.006 LSB at 512, 0.005 and 0.007 LSB at 981; at ss_cold at most 0.036 and 0.037 LSB.
   * - R34
     - The coarse string shares VREFL and VREFH with the fine one, so the idle array's charge
       reaches the fine taps through the reference pins.
     - medium
     - Booked in the idle array's share. The hold benches print VREFL and VREFH beside the taps.
     - The hold benches print VREFL and VREFH: at codes 0 and 43 VREFL moves by 0.17 to 0.26 LSB, at 981 and 1023 VREFH by 0.02 to 0.04 LSB, through 10 Ohm; held code 511 through 100 Ohm references at the worst crossing reads 0.040 LSB at VOUT.
   * - R35
     - The added devices cost simulation time, and one dnl run would pass signoff's limit.
     - high
     - One coarse tree for both arrays, the dnl bench split into two runs (60.5 and 50.5 simulated us),
       and the CPU total restated from measured rates in the README.
     - CI's printed CPU total: see the README; the total is over the budget and is listed in signoff/pending.
