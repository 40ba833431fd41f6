Design review
=============

Before any cell was drawn, three reviewers worked concrete cases through the first plan with short ngspice runs of schematic netlists. Their findings are R1 to R10 below. Each finding is listed here with the case that fails, its severity, what the project does about it and the test or run that covers it. A finding whose covering test belongs to a later step of the plan names that step and stands in signoff/pending under the key ``plan:review:R<number>`` until the test exists.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A delay stage made of one inverter inverts, so olt_dly2_1 (two stages and an output inverter) would give X = !A, and olt_pdly4_1 would invert at two of its four select codes.
     - serious
     - A delay unit is two inverters, the first with stacked devices, so a unit does not invert. Taps sit on unit boundaries and every path has an even number of inversions.
     - signoff's logic check on olt_dly2_1 and olt_pdly4_1 at both corners, and tests/test_inversions.py, which counts the inverting stages on every path from A to X at every select code in the schematic writer's netlists and fails on a netlist with one inverter more on one path
   * - R2
     - A toggle flip-flop clocked by OR and AND of Q and its delayed copy sees a constant clock once the copy settles, and the rest state is also ngspice's operating point, so the ring never starts.
     - serious
     - The clock is an XOR edge detector, AND(OR(Q, Qd), NAND(Q, Qd)), from olt_tg3of5_1 gates with tied inputs and olt_inv_1. The start pulse is made on chip from start's rising edge (case I1 below).
     - a transient of the ring at both corners, started by a slow start edge that stays high (step 9, pending)
   * - R3
     - The routed block used cells that are drawn only at step 7, while step 6 had to prove the central cells in it.
     - serious
     - The block grows with the library. It uses every row cell drawn so far, and kit cells stand in for the rest.
     - signoff's routed check on olt_osf5 (olt_tg3of5_1, olt_tap and olt_fill with sg13g2_dfrbpq_1 standing in for olt_dff_1), run by every ``make check`` from step 3 on; the cells not drawn yet join the block as they are drawn (``plan:block:olt_osf5``)
   * - R4
     - Every side state at all 49 grid points is about 45 CPU minutes of characterisation for two corners, which breaks the 60 minute CI budget on two cores.
     - serious
     - Side states are simulated at the four grid corners and the centre, and the full grid only for the slowest state found there.
     - the wall time of ``oltap characterise`` and of ``.ci/run`` on eight cores and on two, in the characterisation report (section Wall time)
   * - R5
     - The T/(n-T) bound divides by zero at T = 5 and the lower bound is 0 at T = 1, so a search of r stops at whatever cap it meets.
     - serious
     - An open bound is closed by the drawable limit, the sense inverter is sized for each r, and among r within 10 % of the best worst-corner margin the least static current wins. Both bounds are printed.
     - tests/test_sizing.py: the bounds at T = 1, 3 and 5 with their open ends and drawable limits, and r_min and r_max for T = 3 against a hand calculation from the paper's printed form; the sizing report prints both bounds beside the limits
   * - R6
     - A ring of ten 3-of-5 gates and an inverter runs about 7 % slower per stage than a ramp-driven Liberty predicts, because the free input crosses the trip point late in its edge.
     - serious
     - One normalised gate-output waveform drives the characteriser and is given to signoff as its input waveform, and the load index gets points at the ring loads.
     - the ring study of ``oltap ringstudy`` on the extracted olt_tg3of5_1 (characterisation report, section Ring study, and tests/test_ringstudy.py), then the ring specification rows at step 9 (pending)
   * - R7
     - A T = 5 gate draws 319 uA with four inputs high and 0.7 nA with five, so its switching energy depends by a factor of 16 on where the static current is taken to change.
     - serious
     - The convention is fixed at step 2 by comparing one arc with signoff's figure and with a hand calculation. If signoff's definition cannot serve a contention gate, a 'tool:' row stands and the hand calculation stands in.
     - one arc of olt_tg3of5_1 against a hand calculation within a factor of 1.35 (tests/test_energy.py), with signoff's own figure beside both in the characterisation report (section Energy); the same on olt_tg5of5_1 when it is drawn (step 7, pending as ``plan:check:energy_convention``)
   * - R8
     - The platform's track script puts Metal2 at 0.42 um and Metal3 at 0.48 um, the reverse of the technology LEF, so a narrow pin on the 0.48 um site can miss every Metal2 track.
     - minor
     - The block and the die use their own track script with the LEF's pitches. Every signal pin is drawn to cover a Metal2 track at the LEF's pitch with room for a Via1.
     - the template test of the track pitches against the technology LEF and the LEF test of pin coverage (tests/test_template.py, tests/test_views.py), the block's own track script (block/olt_osf5/make_tracks.tcl) checked against the technology LEF by ``oltap block`` and by tests/test_tracks.py, and signoff's routed check on olt_osf5 (step 3)
   * - R9
     - A second method compared unlike quantities: the linear transconductance ratio (2.86) with the saturation current ratio (1.94), and VT by maximum transconductance (0.548 V) with VT at constant current (0.450 V).
     - minor
     - Each fitted figure is compared with the same quantity found by a second method, and the known offset of the two VT definitions is stated.
     - tests/test_fits.py: VT by maximum transconductance against VT at 100 nA per square with the offset's sign and size stated (0 to 150 mV), and kn', kp' and un/up against linear-region currents at 0.3 V overdrive within 10 %, at both corners and with the widths both ways round; the sizing report gives both figures
   * - R10
     - A ring load of 1.7 fF lies in the first interval of the kit's load index (1 to 23.4 fF), where bilinear interpolation reads the fall delay 10 to 13 % low.
     - minor
     - As R6, the load index gets points at the ring loads.
     - the ring specification rows (step 9, pending)

Found while drawing the first cells
-----------------------------------

These came from signoff's drawn checks on the first layouts and were fixed in the row template and the device primitives. The fixed layouts pass drc and abutment.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - No.
     - Failing case
     - Severity
     - Fix
   * - D1
     - With the NMOS band from y = 0.36 um, a kit cell's tie under VSS (pSD to y = 0.18 um) in a row flipped about the shared rail lies 0.20 um from an NMOS gate (pSD.j, 0.30 um), and the gate's end cap lies 0.05 um from that tie (Gat.d, 0.07 um).
     - serious
     - The NMOS band starts at y = 0.48 um. The template test holds it to pSD.j and Gat.d.
   * - D2
     - sg13g2_fill_1 between two cells without a pSD strip under VSS leaves its own tie implant of 0.22 um² alone, under pSD.k (0.25 um²).
     - serious
     - Every oltap cell carries the pSD strip under VSS (y = -0.18 to 0.18 um, 0.07 um past each side), as the kit's cells do.
   * - D3
     - Where the sense inverter's wider Activ stepped down at the centre of the shared diffusion, its drain extended only 0.19 um past its gate (Act.c, 0.23 um).
     - serious
     - The wider finger's Activ runs Act.c past its gate, so the step lies in the narrower finger's diffusion.
   * - D4
     - The output's drain contact on the sense NMOS, with its Metal1 end caps on the ends of the column, came 0.16 um from the corner of the W strap (M1.b, 0.18 um).
     - minor
     - Source and output contacts on the NMOS take their end caps on the sides (M1.c1 allows two opposite sides), and the strap is placed from that cover.

Second review of the plan
-------------------------

Three cases were found by reading the plan and the specification. Each was taken into the plan (doc/architecture.md) and is covered as listed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - A start level from a pad lasts many ring periods. ORed into CLK, it holds CLK high, so the flip-flop's answering pulse makes no new rising edge, and when start falls Q = Qd again and the ring is dead. A transient with a start pulse of a few hundred picoseconds would pass, although no pad can deliver one.
     - serious
     - Start's rising edge was to be turned into a pulse one olt_dly2_1 delay long and ORed into CLK. A simulation showed that this fix does not start the ring either, and the ring's clock was changed (S1 below).
     - the flip-flop ring's transient at both corners (step 9, pending as ``plan:case:ring_start``)
   * - I2
     - margin_mv was the unsigned distance from the trip point to the nearer level, so a limit of 0 mV could not fail. W(2) = 0.80 V, W(3) = 0.50 V and a trip point of 0.45 V gave +50 mV, although Y stays low with three inputs high.
     - serious
     - margin_mv is the smaller of W(T-1) - Vtrip and Vtrip - W(T), with sign. The DC report computes it so, and its tests put the trip point just outside each end of the gap (-50 mV and -10 mV).
     - tests/test_dclevels.py (this step), then the gap bench (step 4, pending as ``oltap:spec:tg3of5_margin``)
   * - I3
     - Under mismatch every input pattern uses other devices and gives another W, so a bench that sweeps one free input sees one of ten patterns on each side of the gap and can report a margin that another pattern breaks.
     - serious
     - The margin is taken from the lowest W over all C(n, T-1) patterns and the highest W over all C(n, T) patterns, against the trip point of the same sample. In 30 samples of the schematic at typ_1p20V_25C, the margin over all patterns was smaller than that of one pattern pair in 27 samples, by up to 31.3 mV (doc/dc_levels.md, section Mismatch).
     - the DC report's mismatch section (this step), then the stretch row tg3of5_margin_mismatch on the gap bench (step 4, pending as ``plan:spec:tg3of5_margin_mismatch``)

Review of the changed plan
--------------------------

The working copy of the plan, after the repairs to the cell table, the draw and the LEF, was given with the requirements it serves to a reviewer who had no part in it. The reviewer read no other file of the repository, worked cases with short ngspice, netgen and OpenROAD-flow-scripts runs of its own, and found the cases below. Each was checked against the plan, and the plan was changed where the table says so. Cases on parts that are not built yet were worked from the plan, the flow's scripts, the kit's files and kit cells standing in, not from oltap cells.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Taking Vtrip where V(Y) equals V(W) in a sweep of one input across the gap moves W only between W(T-1) and W(T). With a sense inverter tripping at 0.419 V and W(3) = 0.431 V the curves never cross, so the bench finds no trip point in exactly the case where the margin should read -12 mV.
     - serious
     - Vtrip is found by sweeping W itself through a voltage source on the wired node, as the DC report already does. A sweep with no crossing fails the row.
     - the gap bench with this case in tests/cases (step 4, pending as ``plan:case:gap_trip_outside``)
   * - E2
     - For olt_wtg2111_1 the sets "T-1 inputs high" and "T inputs high" are wrong. A+B has two inputs high but a weighted sum of 3, so a correct gate would show a negative margin, and the sum-3 patterns A+B, A+C and A+D would never be applied on the high side.
     - serious
     - The two sets are the input vectors whose weighted sum is exactly T-1 and exactly T. The DC report's code already grouped patterns by weighted sum. The plan's text is corrected.
     - ``test_gap_patterns_of_the_weighted_gate_are_taken_by_weighted_sum`` in tests/test_dclevels.py
   * - E3
     - A positive margin against the trip point does not give a logic level at Y. With W 10 mV below a trip point of 0.621 V, V(Y) was 0.794 V at typ.
     - minor
     - The specification's rows stay on the trip point. The sizing report prints the margins against VIL and VIH beside them.
     - the sizing report (step 4, pending as ``plan:sizing``)
   * - E4
     - ngspice joined a subcircuit port named w with the internal net W, and took a port named gnd as its global ground. netgen matched a net w against W.
     - serious
     - The cell table's reader compares pin names with the reserved nets without regard to case, and GND is reserved in every family. Lower case names, 0 and names with other characters are refused as malformed.
     - ``test_pin_is_a_reserved_net`` (W, w, Vdd, VDD, VSS, GND as input and output) and ``test_reserved_nets_are_the_schematic_nets`` in tests/test_cells.py, and ``test_bad_table_draws_nothing`` through the command
   * - E5
     - The plan's tables had the draw write the committed cdl/ and lef/ folders. If the build rewrote them, signoff's rebuilt check would compare each view with itself.
     - serious
     - The build writes views under build/ only, and `make views` copies them after a change. The plan's tables are corrected. .ci/run fails when the build has changed a committed file (git status of cdl, lef, lib and verilog).
     - .ci/run (this step)
   * - E6
     - verilog/CELL.v would have two generators once Liberty exists, the draw and the characteriser.
     - minor
     - From the step where a cell has Liberty, the characteriser alone writes its Verilog (function and specify block), and the draw no longer writes it.
     - step 2, pending as ``plan:view:verilog_specify``
   * - E7
     - Replacing four view folders is four renames, so a kill between them can leave a new GDS beside an old LEF, and an old extracted netlist stays beside a new GDS.
     - minor
     - A successful draw removes the extracted netlists of the cells it drew. The four renames are kept and the plan says what an interruption leaves. `make` always draws every cell again.
     - ``test_draw_removes_extracted_netlists_of_the_cells_drawn`` and ``test_failed_draw_keeps_extracted_netlists`` in tests/test_draw.py
   * - E8
     - OpenROAD counts a pin as a gate only when it is an input with a gate area, and adds the diffusion area of every pin on a net. A transmission-gate input of olt_dff_1 reaches diffusion, and an output fed back inside a cell reaches gates.
     - minor
     - The LEF writer gives every signal pin the gate area when its net reaches a gate and the diffusion area when it reaches diffusion, whatever its direction.
     - tests/test_views.py, among them the writer's areas on kit cells against the kit's LEF
   * - E9
     - At the die OpenROAD reads the slice rows' LEF, which had no antenna areas in the plan, so antenna repair would see no gate behind a macro pin. The deck allows about 44 um2 of metal on a 0.221 um2 gate before a diffusion joins.
     - serious
     - The tiler writes each slice row's LEF with the summed areas of the cells behind each pin, and every slice row runs the kit's antenna deck at the step that builds it.
     - steps 8 and 11, pending as ``plan:check:antenna``
   * - E10
     - The technology LEF's antenna ratios differ from the kit's deck, so a clean check_antennas does not mean the deck passes.
     - minor
     - The deck's result is the verdict and OpenROAD's report is information only.
     - steps 8 and 11, pending as ``plan:check:antenna``
   * - E11
     - The antenna deck and the block's instance count were not listed among the project's own checks. The rails bench cannot see a tap whose ties are missing.
     - minor
     - Both are listed. The rails bench keeps its 1 nA rows, which fail on a short between the rails. signoff's own note says that a tap's ties are not judged in its own cell and that the routed check compares each transistor's body.
     - the plan's Verification section, and signoff's routed check (step 3, pending as ``oltap:routed``)
   * - E12
     - The flow reads only the typical Liberty unless CORNERS is set, so the block's slack at the slow corner could not be reported.
     - serious
     - The block sets CORNERS to its typical and slow corners.
     - step 3, pending as ``plan:case:block_corners``
   * - E13
     - Timing-driven global placement removed a kit delay cell placed between two flip-flops (RSZ-0026). olt_dly2_1 is a buffer by its function and would vanish from the block.
     - serious
     - Every olt_* instance is dont_touch before global placement and every olt_* cell is in DONT_USE_CELLS. The block script counts the instances of every olt_* master in the final database against the Verilog.
     - steps 3 and 6, pending as ``plan:case:block_keeps_cells``
   * - E14
     - The platform's filler takes its widest fill cell first, so olt_fill need not appear in the block.
     - minor
     - FILL_CELLS holds olt_fill alone, which is one site wide.
     - step 3, the instance count of E13
   * - E15
     - The sizing bounds are fitted per corner, and r_min at one corner can exceed r_max at the other.
     - minor
     - The search runs from the larger r_min to the smaller r_max, and an empty range is reported as its own line.
     - the bound tests of the sizing study (step 4, pending as ``plan:review:R5``)
   * - E16
     - The budget had no line for the installs, pytest, the sizing study, the mismatch gap benches or the antenna deck.
     - minor
     - The Budgets section has a line for them, each recorded at every landing.
     - the closing note of each landing

The reviewer also found no fault in the reading of r_min and r_max, the core width for the TopMetal1 straps (a 40 um core failed with PDN-0185 and 60 um passed), the track pitches, the Liberty settings of the platform, the row template's bands and strips against the kit's cells, and the Verilog models' ports.

Simulation of the second review's cases
---------------------------------------

The three cases of the second review were then run as the shortest simulation that shows each. Cases I2 and I3 are shown by the DC report (doc/dc_levels.md, made by ``oltap dclevels``) and its tests, which compute the signed margin over all patterns. Case I1 needs olt_dff_1 and olt_dly2_1, which are not drawn yet, so it was run with the kit's own cells standing in (rows S1 to S3, and rows S4 and S5 from a later study made for review finding F1 below), simulated from the kit's transistor netlists: sg13g2_dfrbpq_1 with D = !Q for olt_dff_1, sg13g2_dlygate4sd3_1 for olt_dly2_1, and the kit's OR, NAND, AND and inverter cells for the detector. Start rises over 2 ns and stays high for many periods, as from a pad. The deck is benches/studies/ring_start.sp, run by ``build/venv/bin/python benches/studies/ring_start.py BUILD`` (ngspice-45, both corners, about 23 minutes).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the clock a detector on Q and Qd, the ring gave one toggle of Q and then stopped in every variant, at both corners: start ORed into the clock, start on a spare input of the detector's OR, the plan's fix (a start pulse one delay cell long, 0.449 ns at typ), and even a start pulse of 300 ps. The detector's pulse lasts until Qd catches up, so any start pulse merges with the answering pulse and only one transition goes round once.
     - serious
     - The clock is a detector on two taps after the loop delay, XOR(Qd1, Qd2), so each toggle of Q returns as one clock pulse one delay cell long. The start pulse is ORed into that clock. With the kit's cells this ring started and ran at one rate while start was high and after it fell: Q period 2.162 ns at typ (91 and 369 toggles) and 3.437 ns at slow (57 and 232 toggles), with the start pulse ending 0.708 ns (typ) and 1.124 ns (slow) before the first answering pulse.
     - ring (d) of the study, then the flip-flop ring's transient at both corners (step 9, pending as ``plan:case:ring_start``)
   * - S2
     - A start level that is high from power-up gives no edge, and ring (d) gave no toggle in 500 ns.
     - minor
     - Start must be low at power-up. The die's description says so.
     - ring (h) of the study, then the die's description (step 11)
   * - S3
     - A second rising edge of start while ring (d) runs can cut a clock low time into two pulses (91 to 169 ps) shorter than the flip-flop's minimum low pulse, so neither edge toggles Q and the one transition is lost. In a sweep of the second edge's phase over 60 steps of 30 ps the ring stopped at 2 phases at each corner. Lowering and raising start again restarts it.
     - minor
     - Superseded by the gated detector of F1 below, with which a second rising edge of start needs a fall first, and the fall stops the ring. A restart after a short low time on start is measured instead (S5 below).
     - ``build/venv/bin/python benches/studies/ring_restart.py BUILD`` (ring (d), about 45 minutes), then step 9 (pending as ``plan:case:ring_restart``)
   * - S4
     - Without a gate on the detector, the ring started by itself after a supply ramp of 1 or 10 ns with start held low, at both corners (15 rising edges of Q in 31 ns at typ, 9 at slow), and kept running after start fell, so a transient from the rest state alone would not show it (review finding F1).
     - serious
     - The detector is gated by the buffered start level (F1). The gated ring (e) gave no edge of Q while start was low after either ramp and from each of the eight states of Q, Qd1 and Qd2 set by ``.ic``, ran with one transition while start was high (Q period 2.213 ns at typ and 3.529 ns at slow, 2.5 % and 2.7 % longer than without the gate) and gave no edge after start fell.
     - ``build/venv/bin/python benches/studies/ring_powerup.py BUILD`` (benches/studies/ring_powerup.sp, about 29 minutes), then step 9 (pending as ``plan:case:ring_powerup``)
   * - S5
     - After start falls the gated loop drains in 1.168 ns at typ and 2.044 ns at slow. A low time of 0.5 ns on start at slow left two transitions in the loop, and the ring ran at half its period (1.767 ns).
     - minor
     - Start must stay low for longer than the loop takes to drain before it rises again. Low times of 5 ns restarted the ring with one transition at both corners, and at typ every tested low time from 0.2 ns did. The phase of the low time against the ring was not swept.
     - the same run, then step 9 (pending as ``plan:case:ring_restart``)

The stand-in cells are slower than olt_dly2_1 will be, the runners' own classification of the waveforms has no tests (the edge and period measurement they import from oltap/rings.py has), and the clock pulses were compared with the kit flip-flop's minimum pulse widths only at the smallest slew of its Liberty table (0.093 ns high and 0.131 ns low at typ), not at the ring's own clock slew. Both are left to the ring's transient with oltap's own cells.

Review of the ring and the other changes
----------------------------------------

The changes made after the review above (the flip-flop ring's clock and start, the gap bench's patterns and trip point, the sizing range, the block's settings, the antenna deck and the views) were given, with the requirements, to a second reviewer who had no part in the plan and read no other file of the repository. Its ring runs used kit cells standing in for olt_dff_1 (sg13g2_dfrbpq_1), olt_dly2_1 (sg13g2_dlygate4sd1_1) and the threshold gates, so they show mechanisms, not the drawn cells' figures. The runs were made in the reviewer's own folder and are not kept in the repository, except where a row names a study under benches/studies.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A supply ramp can leave a transition in the flip-flop's ring. At slow, a 10 ns ramp with start held low left Q = Qd1 = 1 and Qd2 = 0, and Q toggled 29 times in 30 ns. A ring that starts by itself also passes a start transient with a broken start path.
     - serious
     - The detector is gated by the buffered start level, so the clock stays low and the loop drains while start is low, and the ring runs only while start is high. The AND becomes a three-input AND, one olt_tg3of5_1 with two inputs tied low.
     - the power-up study benches/studies/ring_powerup.sp (S4 above), then the ring's transient from a supply ramp in each of the eight states of Q, Qd1 and Qd2 (step 9, pending as ``plan:case:ring_powerup``)
   * - F2
     - A loop delay implied by the flip-flop ring's period takes Liberty's clock-to-Q and detector delays as exact. The loop was 40 % of the half-period at typ, so with every arc within 5 % the implied loop delay could be 12.5 % off, and an error of olt_dff_1 would be put on olt_dly2_1.
     - serious
     - The period is compared with the Liberty sum of every arc in the loop for each edge of Q, with the arcs printed beside it.
     - the ring error check (step 9, pending as ``plan:check:ring_delay_error``)
   * - F3
     - The NAND path of the detector has one gate more than the OR path, so the clock pulses after a rising and after a falling Q differ (192.5 and 158.2 ps at typ, 303.8 and 246.4 ps at slow).
     - minor
     - The pulse conditions are stated on the narrower pulse, and the Liberty sum is taken for each edge of Q.
     - step 9, pending as ``plan:case:ring_start``
   * - F4
     - The pulse conditions listed only the clock's high time. A second start edge left 47 ps of clock low time at slow.
     - minor
     - The clock low time against the minimum low pulse width and the hold time on D are listed too. With the gated detector a second rising edge of start needs a fall first, which stops the ring.
     - step 9, pending as ``plan:case:ring_start`` and ``plan:case:ring_restart``
   * - F5
     - The plan's sweep of a second start edge had no pass criterion, and with the reviewer's stand-in the ring never stopped, while the study of S3 stopped at 2 of 60 phases.
     - minor
     - With the gated detector the case becomes a stop and a restart after a short low time on start, whose least length is measured.
     - S5 above, then step 9 (pending as ``plan:case:ring_restart``)
   * - F6
     - The plan gave no division ratio, output pad or enable for the rings. Q runs at 767 MHz at typ in the stand-in, while sg13g2_IOPadOut16mA rises in 3.55 ns into 15 pF.
     - minor
     - The ratio and the pad are chosen from the pad's Liberty at the tester's load, the divider's clock pin is counted in the ring's loads, the divided period must be exactly 2^N ring periods, and every ring has an enable from a pad.
     - steps 9 and 11, pending as ``plan:row:rings``
   * - F7
     - The same ring's half-period was 651.4 ps at a 2 ps step and 642 ps at 10 ps, 1.4 % apart.
     - minor
     - Every ring bench fixes its maximum step at 2 ps or less, and the same ring at half the step must agree within 0.2 %.
     - step 9, pending as ``plan:check:ring_delay_error``
   * - F8
     - The kit's antenna deck decides whether a net has a diode only after every metal layer is joined, so a gate whose driver is reached only through a higher metal is judged at the diode limit (Ant.e, 20000) on the lower layers, not at Ant.b (200). Found by reading the deck.
     - serious
     - Both the deck and OpenROAD's check_antennas after repair must be clean, for every slice row and the die.
     - steps 8 and 11, pending as ``plan:check:antenna``
   * - F9
     - A slice row's LEF with gate and diffusion areas alone leaves out the row's own wiring on each pin's net, which the die's antenna repair then does not count.
     - minor
     - The slice row's LEF carries its metal and cut areas on each pin's net, layer by layer (ANTENNAPARTIALMETALAREA, ANTENNAPARTIALCUTAREA).
     - step 8, pending as ``plan:check:antenna``
   * - F10
     - The flow reads [string toupper $corner]_LIB_FILES, so CORNERS must name the flow's keys typ and slow, not the kit's corner names.
     - minor
     - The plan says CORNERS = typ slow.
     - step 3, pending as ``plan:case:block_corners``
   * - F11
     - The floorplan step runs repair_timing before global placement, so dont_touch set before global placement may come too late. A small run showed no removal.
     - minor
     - dont_touch is set right after the synthesised netlist is loaded.
     - step 3, pending as ``plan:case:block_keeps_cells``
   * - F12
     - "One rename for each view folder" cannot be built, because a rename onto a folder that holds files fails.
     - minor
     - The plan says two renames a folder, as the draw does, and what an interruption between them leaves.
     - ``test_failed_draw_keeps_previous_views`` and ``test_draw_of_some_cells`` in tests/test_draw.py
   * - F13
     - Once a cell's Verilog comes from the characteriser, a draw that replaces build/verilog whole would drop it.
     - minor
     - The draw no longer writes or replaces build/verilog for a cell with Liberty.
     - ``oltap draw`` writes no Verilog and ``oltap characterise`` writes every logic cell's model (tests/test_draw.py checks the folders a draw writes)
   * - F14
     - The LEF writer stops on an input that reaches no gate, and a flip-flop whose D enters a transmission gate reaches diffusion only.
     - minor
     - olt_dff_1's D enters through an inverter, as the kit's sg13g2_dfrbpq_1 does.
     - step 5, pending as ``plan:cell:olt_dff_1``
   * - F15
     - The sizing range came from the equal-drive sense inverter, the 10 % rule had no meaning for a negative margin, and the r drawn after an empty range was not named.
     - minor
     - The bounds are computed again with the chosen sense inverter, the 10 % rule applies to a positive margin only, and the wider search names the r drawn.
     - step 4, pending as ``plan:sizing``
   * - F16
     - The search of r ignored the VIL and VIH margins that the report prints.
     - minor
     - The chosen r must leave positive VIL and VIH margins at both corners, or the report says it cannot.
     - step 4, pending as ``plan:sizing``
   * - F17
     - How the gap bench takes its W source off during the patterns was not said.
     - minor
     - Through a resistor that ``alter`` sets to 1 mOhm for the sweep and 1 TOhm for the patterns, with no reset between them, as the DC report does.
     - step 4, pending as ``plan:case:gap_trip_outside``
   * - F18
     - The budget said 21 operating points where the gap bench has 20, and left out the die's flow run, the ring benches, the antenna deck and the static current of the flip-flop ring's five threshold gates (about 0.75 mA).
     - minor
     - The Budgets section is corrected.
     - the closing note of each landing

The second reviewer found no fault in the start pulse's timing against the first answering pulse, the tied-input uses of olt_tg3of5_1, the divider's toggle stages, the filler's use of a cell in DONT_USE_CELLS, the CORNERS variable across the flow's steps, the signed margin and the weighted pattern sets, the intersection of the two corners' sizing ranges, and the LEF's antenna form.

Review of the characterisation
------------------------------

A fresh reviewer read the characteriser's requirements, the first plan and the changed Characterisation section, and ran short ngspice experiments on stand-in 3-of-5 and 5-of-5 gates built from the kit's models with straight ramps at typ_1p20V_25C. The project's netlists, code and ring study were not read, so the reviewer's figures show mechanisms, not the drawn cell's numbers. The reviewer found no fault in the added index points, the kit's thresholds and templates read by name at both corners, cell_leakage_power as the mean of the states, the split at the input's crossing for edges that switch Y, and the ring point taken from the sensitising state's input capacitance.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The energy convention is fixed on olt_tg3of5_1 alone, whose two static currents are nearly equal, so the comparison cannot tell one split point from another. On a stand-in 5-of-5 gate, moving the split from the input's to the output's 50 % crossing changed rise plus fall from 3.7 to 30.8 fJ.
     - serious
     - The convention stands as written and each Liberty header states it. The decisive comparison needs a T = 5 gate.
     - step 7, pending as ``plan:check:energy_convention``
   * - G2
     - The hand calculation has no static term over the switching window, which on the stand-in was 17.7 fJ against 11.2 fJ for W and Y.
     - serious
     - The hand calculation takes the static current's deviation from the convention's step through the share of W's charging current that the supply gives (gp over gw in each state). The step itself cancels over rise plus fall. What it leaves out (the sense inverter's crossing current, the input's coupling into W) is stated beside it.
     - tests/test_energy.py and the characterisation report, section Energy (hand figure 1.30 times the Liberty's)
   * - G3
     - The section does not say whether the ring study's ring carries the wire estimate that the index point includes. 5 um of Metal2 is about 4.8 % of a stage.
     - serious
     - It does: every stage output carries the estimate, and Liberty is read at each gate's own load. The section now says so.
     - the characterisation report, section Ring study, and tests/test_ringstudy.py
   * - G4
     - The side-state screening at the four corners and the centre does not include the kit comparison point, and the centre of the enlarged grid is undefined.
     - serious
     - The screening runs at the kit comparison point too, and the centre is that of the kit's 7 by 7 grid. The plan now says so. The spread is in the characterisation report.
     - the characterisation report, section Side-state spread, and tests/test_characterise.py
   * - G5
     - The ring study's two errors (+1.6 % and -1.9 %) cannot decide the waveform by which is closer.
     - minor
     - The normalised waveform is kept because signoff simulates with the same waveform. The plan now gives that reason.
     - the plan, section Characterisation
   * - G6
     - How the kit inverter's stage is separated from the ten gates is not said.
     - minor
     - The inverter's delays are measured in the same transient and taken out of the period, and Liberty is summed gate by gate, the tenth at the inverter's pin capacitance.
     - tests/test_ringstudy.py
   * - G7
     - A ramp of 50 ps can be 0 to 100 % or 20 to 80 %.
     - minor
     - Every edge, the ramp included, is stretched so that its 20 to 80 % time is the slew.
     - tests/test_characterise.py (the scaled edge of both waveforms)
   * - G8
     - The figures name no run.
     - minor
     - The plan names ``oltap ringstudy`` and the report section.
     - the plan, section Characterisation
   * - G9
     - The terms of the comparison with signoff's figure are not given.
     - minor
     - The characterisation report gives the arc, the point, rise plus fall and the factor of 1.35. signoff's definition serves this gate, so no 'tool:' row stands.
     - the characterisation report, section Energy
   * - G10
     - Which side state gives an internal_power entry is not said.
     - minor
     - Every table entry, internal_power included, is the largest value over the states run on the full grid. The plan now says so.
     - tests/test_characterise.py (worst_tables)
   * - G11
     - Input edges that do not switch Y are not characterised, and their energy under the convention is negative on the stand-in (-4.1 to 0 fJ).
     - minor
     - Listed as not met.
     - pending as ``plan:view:input_power``
   * - G12
     - Under ``timescale 1ns/10ps`` a simulator rounds a specify delay to 10 ps.
     - minor
     - The models use ``timescale 1ns / 1ps``.
     - tests/test_characterise.py (each specify delay equals its table entry)
   * - G13
     - The wire estimate has no stated layer or length.
     - minor
     - Metal2, one cell width and one row height, at the technology LEF's area and edge capacitance. The ring rows replace it with the routed wire.
     - step 9, pending as ``plan:review:R10``
   * - G14
     - The budget still planned for the kit's 7 by 7 grid.
     - minor
     - The Budgets section gives the measured 8 by 9 grid: 75 s on eight cores and 210 s on two for olt_tg3of5_1.
     - the characterisation report, section Wall time

Review of the routed block
--------------------------

A fresh reviewer read the block's requirements, the first plan and the changed Routed block section, and ran OpenROAD-flow-scripts, openroad, OpenSTA and the kit's DRC runner in a folder of its own, with kit cells standing in for oltap's (sg13g2_a221oi_1 for olt_tg3of5_1) on two channels of six sg13g2_dfrbpq_1 and on hand-drawn latch-up shapes. The project's code, signoff's report and this file were not read, so the reviewer's figures show mechanisms, not the block's numbers. The reviewer found no fault in joining the supply pins before dont_touch (OpenROAD's global connection does skip a dont_touch instance, with ODB-0383), in reading the Liberty corners from the floorplan's log, in a flat block's count from the canonical RTLIL, in a read_spef without a corner annotating both corners, in olt_fill being placed while it is in DONT_USE_CELLS, and in the corner-to-tie distance never falling below the rule's straight-line distance for rectangular ties (reasoned, not run).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The section said that the kit's decks hold no LU.b. They do: rule 7.2 of the main deck, skipped only with --precheck_drc. A lone N+ active failed LU.b with no tie and with a tie 25 um away, and passed with one 15 um away.
     - serious
     - signoff's report on the block shows LU.b in its main-deck run and LU.a in its extra-rules run, both clean. The section now says so, the pending row for LU.b was not kept, and the tap check stays as a stricter second measure of both rules.
     - signoff's routed check (drc/KLayout) and the block report, section Latch-up
   * - H2
     - The kit's LU.b flags an N+ active only when no part of it reaches the sized tie: a 30 um active with its near end 15 um and its far end 45 um from a tie passed the deck.
     - minor
     - The section gives this as the reason for the tap check, which judges every corner of each active box.
     - tests/test_taps.py, a long active whose far end is 44.5 um from the only tie (fails the tap check)
   * - H3
     - No pending row said that the project's check stood in for a latch-up rule.
     - minor
     - None is needed: signoff runs both rules (H1).
     - signoff's routed check
   * - H4
     - The section did not name where the tap check gets the active areas (neither DEF nor LEF holds Activ or NWell) or which ties count; the kit's cells carry their own ties.
     - minor
     - The section names the DEF, the LEF files and oltap's and the kit's GDS, and says that ties in kit cells count, that ties are split into rectangles, and that a master without GDS stops the check.
     - tests/test_taps.py (missing GDS cell, kit inverter case)
   * - H5
     - The tap pitch was not given; tapcell's distance is half the in-row pitch, and a distance of 20 um left a point 20.16 um from the nearest tap.
     - minor
     - The section gives the distance of 10 um and the pitch it makes. The tap check on the routed DEF covers every row, its ends included.
     - ``oltap block`` on every build (largest LU.a 3.9 um, LU.b 1.6 um); no test places a cell at a row's first and last site (not written)
   * - H6
     - A count of cell lines in the canonical RTLIL is wrong once the Verilog has a channel module: one cell in the module against eight in the database.
     - minor
     - The count takes the top module's own cells and refuses an olt_* cell in a submodule, naming it.
     - tests/test_block.py (a submodule case and a case with no top module)
   * - H7
     - The wire-length comparison had no tolerance, and a good block differed by 0.9 %.
     - minor
     - The last total of the detailed router is compared with the database's sum within 5 %, and a missing, cut or garbled total fails.
     - tests/test_block.py (just past and just inside 5 % on both sides, garbled and cut logs)
   * - H8
     - doc/block.md holds the flow's wall time, which changed from 55.8 to 50.2 s between two identical runs, so writing it in ``make`` would change a committed file on every run.
     - serious
     - ``oltap blockdoc`` runs after a sign-off run, outside ``make``, as ``oltap chardoc`` does, and the Flow table lists it. Each figure names its run.
     - tests/test_blockdoc.py (a report without the routed check, a missing, garbled or short record, none of which writes the page)
   * - H9
     - A SPEF read at one corner leaves the other unannotated and still reports no unannotated driver.
     - minor
     - The timing script reads the SPEF without a corner, and the section says that the slow corner is timed with typical wire RC.
     - not covered by a test; block/olt_osf5/sta.tcl reads the SPEF once for both corners
   * - H10
     - Hold is least at the fast corner (0.14 ns against 0.21 ns at typ on the stand-in), which is not timed.
     - minor
     - The section says so, and the pending row of the fast corner names it.
     - ``plan:corner:fast_1p32V_m40C``
   * - H11
     - Nothing checked that the supply pins ended up on their nets.
     - minor
     - ``oltap block`` fails on a supply pin with no net in the final database and on any ODB-0383 line in the flow's logs.
     - tests/test_block.py (a loose supply pin and an ODB-0383 line each fail)
   * - H12
     - The implied period was not defined; the worst setup slack can come from a port or a recovery check.
     - minor
     - The section defines it as the SDC's period less the worst setup slack over every path group, recovery included, with the port delays as written.
     - tests/test_blockdoc.py (the implied period of both corners against a hand calculation)
   * - H13
     - XDG_RUNTIME_DIR, NUM_CORES, bad input, the unused ``make lvs`` and R8's tests were not in the section.
     - minor
     - A sentence each was added.
     - tests/test_block.py (missing inputs, unset FLOW_HOME, failed stages) and tests/test_tracks.py
   * - H14
     - The Verification table and the Flow table did not list the block's own checks or ``oltap blockdoc``.
     - minor
     - Both tables list them.
     - the plan, sections Flow and Verification

Review of the sizing
--------------------

A fresh reviewer read the sizing study's requirements, the first plan and the changed Sizing section, the shared copy of the paper and the kit's rule values and models, and ran schematic-level ngspice decks of its own at both corners (device fits, transfer curves, levels of W, supply currents, straight-ramp transients, the gap bench's forced node). The project's code and extracted netlists were not read or run, and no mismatch statistics were run, so the reviewer's figures show mechanisms, not the drawn cell's numbers. The reviewer found no fault in the contacted width of 0.30 um from Cnt.a and Cnt.c, among the items it lists in its own report. The findings are answered below; findings 1 to 18 of the reviewer are I1 to I18.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The plan gave no NMOS width for the gates other than olt_tg3of5_1; at 0.30 um, olt_tg1of5_1 has no drawable ratio.
     - serious
     - Every gate starts from the width rule's NMOS width and the NMOS is widened or narrowed within its band where a ratio needs it (olt_tg1of5_1 gets 0.91 um). The plan says so.
     - the sizing report, section olt_tg1of5_1 (r from 0.312 to 0.476, margin +338.3 mV)
   * - I2
     - A closed paper bound outside the drawable range was not clipped, so an undrawable ratio could be chosen.
     - serious
     - The study always clips the range to the drawable limits and never simulates a ratio that no drawable pair reaches; the plan now says so.
     - tests/test_sizing.py (pair_for and Bounds.low and high at the limits)
   * - I3
     - The shared copy does print r_min, with V_TH for VIH and V_dnp for V_dn in its denominator; at T = 3 it differs from the derived form by about a third.
     - minor
     - The plan and the report say so. The derived form is used, and each gate's table prints the printed one beside it (2.311 against 1.532 at typ for T = 3).
     - the sizing report, section The bounds; tests/test_sizing.py holds the hand calculation of the derived form
   * - I4
     - With the chosen sense inverter's VIL and VIH, the PMOS can also be past its linear region at VIL.
     - minor
     - The report also computes the region of each device at the chosen sense inverter's VIL and VIH, for every gate and corner, and prints a line for each device past its edge.
     - the sizing report, each gate's section; the region function is tested in tests/test_sizing.py
   * - I5
     - The quoted trip band (0.47 to 0.74 V) was not the band of the drawable one-finger grid (0.52 to 0.66 V at typ).
     - minor
     - The plan gives the grid (48 ratios, one finger, NMOS 0.50 um where the PMOS is drawable) and its band from the sizing report.
     - the plan, section Sizing
   * - I6
     - The fit widths were not stated; un/up moves by 16 % between 0.30 and 1.0 um.
     - minor
     - The plan states that the fits are made once at olt_tg3of5_1's sizes, and that the search absorbs the difference. No iteration of the fit with the bound's own width is made.
     - the plan, section Sizing
   * - I7
     - The 2 mV trip check agrees by construction on the schematic.
     - minor
     - The plan states that it only catches a difference between the two decks.
     - the plan, section Sizing
   * - I8
     - No fallback when no ratio meets 117 ps.
     - minor
     - The search's choice at the cell table's width is drawn and the report says so. The sense pair is not traded against delay beyond the ratios within 10 % of the best margin.
     - oltap/sizing/study.py; not covered by a test
   * - I9
     - Halving the current is out of reach at 0.30 um.
     - minor
     - The report says so; the pending row ``plan:sizing:current_aim`` stands.
     - the sizing report, section The width of olt_tg3of5_1
   * - I10
     - The redrawn cell's extracted delay is not compared with 117 ps.
     - minor
     - It is given beside the schematic figure and stands in the pending list: 122.8 ps extracted against 114.6 ps on the schematic.
     - ``plan:sizing:extracted_delay``
   * - I11
     - Nothing checked that cells.toml holds the study's sizes.
     - serious
     - tests/test_sizing_table.py reads the committed report's table and compares every threshold gate's sizes with the cell table, and fails on an edited width.
     - tests/test_sizing_table.py
   * - I12
     - The plan contradicted itself on whether sizing runs in ``make``.
     - minor
     - The Flow table marks Sizing as outside ``make`` and the Budgets table takes it out of the CI run.
     - the plan, sections Flow and Budgets
   * - I13
     - The finger count is an input of the limit and an output of the study.
     - minor
     - The cell table holds the least finger count whose range is not empty (five for olt_tg5of5_1; olt_tg4of5_1's range, 3.455 to 4.133, fits one finger at these fits). No search over the count is made.
     - the sizing report, sections olt_tg4of5_1 and olt_tg5of5_1
   * - I14
     - The widest limit did not allow for the weight-2 input.
     - minor
     - A weight-w input is w unit inverters in the schematic, so the limits apply to each unit; the plan says so.
     - the plan, section Sizing
   * - I15
     - A netlist whose wired node is not named W leaves the bench's source on a dangling node silently.
     - minor
     - The bench prints its figures only when V(Y) falls from above 0.9 VDD to below 0.1 VDD over the sweep of W, so a cell without a net W leaves the row without a figure, which fails it, and the log names the cause.
     - tests/test_gapbench.py (a stand-in whose wired node is named WX prints no margin)
   * - I16
     - Which static currents the bench prints was unclear.
     - minor
     - The bench applies all input vectors and prints the highest current of every k (i_k0_ua to i_k5_ua for a 5-input gate).
     - tests/test_gapbench.py
   * - I17
     - Nothing regenerated and compared the committed bench.
     - minor
     - tests/test_gapbench.py regenerates benches/gap_tg3of5.sp and compares it with the committed file.
     - tests/test_gapbench.py
   * - I18
     - Three figures in the section name no run.
     - minor
     - The trip band now names the sizing report. The 0.794 V and 0.419 V cases come from the second reviewer's runs, which are not kept; they are left as written.
     - not covered

Review of the flip-flop and delay-cell plan
-------------------------------------------

The sections of the plan on the flip-flop, the delay cells, the sequential characterisation and the block's change were given, with the requirements and the whole plan, to a reviewer who had no part in them. The reviewer ran schematic transients on the kit's models with sizes of its own, because the plan gave none, so its figures show mechanisms, not the drawn cells' numbers. Its two findings are FD1 and FD2 here (F1 and F2 in that review's own numbering).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FD1
     - The flip-flop ring's detector delay was bounded from below only, by the clock's minimum pulse width. With Qd taken through olt_dly2_1 at a stack of four, the loop delay at typ was 464 ps and the delay cell 353/558 ps, so Q toggled once, the clock's low phase shrank to 75 ps, and the ring stopped. At a stack of two it ran with a half-period of 467 ps.
     - serious
     - Qd and the start pulse are taken through chains of olt_inv_1, so the hold-fix cell's sizing never changes the ring. Each chain's delay is bounded at both corners from below (above the minimum pulse width high) and from above (with the minimum pulse width low, under the loop delay).
     - the ring's transient at both corners with the chain lengths from Liberty (step 9, pending as ``plan:review:FD1``)
   * - FD2
     - Equal NMOS and PMOS stacks of one to four minimum devices gave a fall delay 1.33 to 1.65 times the rise at typ and 1.44 to 1.76 times at slow, and the unit's second inverter cannot close that gap.
     - minor
     - The stacks have their own heights and widths in the cell table (stack_n, stack_wn, stack_p, stack_wp). The unit is chosen from candidates whose rise and fall lie within 20 % of each other at both corners.
     - the delay unit's sizing runs (``oltap dlysize``, doc/delay.md) and the Liberty of olt_dly2_1

Review of the delay cells' plan
-------------------------------

The changed plan (sections Delay cells, Delay cell layout and the block's use of the delay cells in Routed block) was given, with the requirements it serves, to a fresh reviewer who read no other file of the repository. The reviewer ran OpenSTA on the kit's Liberty, ngspice on the kit's netlists of sg13g2_dlygate4sd3_1 and sd1_1, schematic chains of units and of olt_pdly4_1 built with sizes of its own, and a mock Liberty of olt_pdly4_1 through OpenSTA, in a folder of its own that is not kept. Its figures therefore show mechanisms, not the drawn cells' numbers. The reviewer reproduced the kit's delay-gate figures by OpenSTA exactly, found equal stacks at equal widths outside the 20 % rule (1.37 to 1.47) and a wider PMOS at equal height inside it, found OpenSTA timing setup on code 3 and hold on code 0 with no case analysis, and found no fault in the select-swap fault's reach (S0 drives two strips and S1 one).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC1
     - The density target compares only the larger edge of olt_dly2_1 with the kit's larger edge, which hides a short edge, and for a hold-fix cell the shorter edge is the one that counts. In the reviewer's sweep a unit that met on its fall reached 19.7 ps/um2 on its rise against the kit's 23.0.
     - serious
     - The target is read as the specification gives it (390 ps of sg13g2_dlygate4sd3_1, its larger edge, on 16.33 um2). doc/delay.md prints both edges of every candidate. Edge by edge the chosen unit misses on its rise, which stands in signoff/pending as ``plan:figure:dly2_rise_density`` with its figure. olt_dly2_1's own rise and fall also lie within 20 % of each other at both corners in the study's run (doc/delay.md).
     - the study's table in doc/delay.md; the pending row
   * - DC2
     - No unit drawn in this style lets olt_pdly4_1 meet 0.4 of the area of four kit delay gates and sg13g2_mux4_1. The reviewer's lower bound from the rule values was 76.2 um2 at a stack of five and 58.1 um2 at a stack of one, against 38.5 um2, and the plan did not say which kit delay gate makes up the four.
     - serious
     - The kit's equivalent is four of the kit's delay gate nearest one step of olt_pdly4_1 and sg13g2_mux4_1, as `oltap dlydoc` states. The drawn cell's area against it stands in signoff/pending as ``plan:figure:pdly4_area``.
     - doc/delay.md, section Kit comparison; the pending row
   * - DC3
     - A two-cycle setup exception on dout_dly written alone moves its hold check one period late (-0.62 ns hold slack on the reviewer's mock at slow), and the resizer would then pad the path with kit cells.
     - serious
     - The SDC gives the hold multiplier of 1 beside the setup multiplier of 2, with the reason.
     - block/olt_osf5/constraint.sdc; the block's hold slack in doc/block.md
   * - DC4
     - The implied period (the clock period less the worst setup slack) is wrong for an endpoint with a two-cycle path.
     - minor
     - Not changed. doc/block.md names the endpoint of the worst setup slack, so a worst path to dout_dly shows there.
     - not covered by a test
   * - DC5
     - The rule for the unit left the area before drawing, the tie-break, the ratio's definition, the search range and the fallback undefined.
     - serious
     - `oltap dlysize` takes the area from the layout generator's estimate of the cell's width, which equals the drawn width of olt_dly2_1 (tests/test_delay.py), reads the ratio as the larger edge over the smaller at most 1.20, searches NMOS stacks of 1 to 10 and PMOS stacks up to the NMOS height at three PMOS widths, breaks ties by area and then by the shorter stacks, and falls back to the greatest delay per area with the miss printed.
     - tests/test_delay_sizing.py
   * - DC6
     - The last step of olt_pdly4_1 is the short one, because T4 drives no following unit (-19.1 % from the mean on the reviewer's schematic), and nothing checks the steps.
     - minor
     - `oltap dlydoc` prints every step and its distance from the mean from the drawn cell's Liberty. No load is added on T4.
     - doc/delay.md, section Steps of olt_pdly4_1
   * - DC7
     - The check of one kit figure against the kit's netlist on sg13g2_dlygate4sd3_1 at 50 ps and 5 fF cannot catch swapped edges, which lie 3.9 % apart there.
     - minor
     - The check runs at 5 fF and at 300 fF, where the edges lie further apart, and its test swaps the edges and fails.
     - tests/test_delay_sizing.py
   * - DC8
     - The plan described one strip of two pass gates for each multiplexer level, and the three phase lines leave a limit on the multiplexer's widths that nothing stated.
     - minor
     - The plan describes three strips. The generator refuses widths that leave no room for the phase lines, naming both fields.
     - tests/test_delay.py (test_width_past_the_band_refused)
   * - DC9
     - The second gate's contact keeps Gat.b from the last stack column only if its Metal1 end caps lie on its vertical sides.
     - minor
     - The contact sits toward the rail column with its end caps vertical. Both cells pass signoff's drc, and stacks of 1/1, 3/5, 4/4 and 6/2 passed it in a trial configuration that is not kept.
     - signoff's drc on both cells
   * - DC10
     - A select pin's landing boxed in by the cell's Metal2 lines may leave no room for Metal2 of the least area (0.144 um2) above it.
     - minor
     - The lines over a select strip keep clear of the pin's level by Mn.b and the landing's half height, which leaves room for a horizontal patch at the pin's level. The proof is the routed block, where dsel reaches S0 and S1.
     - signoff's routed check on olt_osf5
   * - DC11
     - A monotonic check that took the codes by the arcs' order would pass a mislabelled when.
     - minor
     - `oltap monotonic` evaluates each when over the select pins and refuses a when that holds at no code or at several, and a code given twice. Agreement of when with sdf_cond is not checked.
     - tests/test_monotonic.py
   * - DC12
     - olt_pdly4_1's characterisation is not in the budget (about 16 CPU minutes by the reviewer's reckoning).
     - minor
     - The wall time of ``.ci/run`` is recorded on all cores and on two.
     - the closing note of the delay cells


Found in clocked use
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CU1
     - olt_dff_1's setup for D falling was 7 % short after a long high phase, because every run started with CLK held low.
     - serious
     - Each run also starts with CLK held high, and the larger is written.
     - bench dff_history

Review of the flip-flop's constraint runs
-----------------------------------------

The changed plan (the flip-flop's item in section Characterisation) was given, with the requirements it serves and the cause of CU1, to a fresh reviewer who read no other file of the repository. The reviewer built a stand-in flip-flop to the plan's description with the kit's models and widths of its own, drove it with straight ramps and ran ngspice at both corners in a folder of its own that is not kept, so its figures show mechanisms, not the drawn cell's numbers. It found no case where clocked use needed more than the plan's setup or hold by 5 % or 2 ps. It found no fault in the held-high start standing in for 200 ns of CLK high, in a long low phase (the stack node had not recovered after 20 ns), in the reference offset of 0.5 ns, or in D changing during the high phase. It ran no pulse width, and the bench compares none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A low phase shorter than the run's gives D falling a longer setup time. On the stand-in at slow_1p08V_125C, 0.23 ns of low phase gave 103.5 ps against 102.3 ps from the held-high start.
     - minor
     - Not changed. On the extracted olt_dff_1 at 18.6 ps slews, 20 ns of CLK high and then 0.25, 0.35 and 0.5 ns of low phase needed 93.65, 93.36 and 93.36 ps at slow_1p08V_125C and 53.96, 54.10 and 53.96 ps at typ_1p20V_25C, against 93.59 and 54.05 ps in the Liberty. These runs are not kept.
     - the bench dff_history, whose long history has 0.75 ns of low phase
   * - H2
     - The bench compared only setup for D falling, while the held-high start also sets hold for both D edges and setup for D rising. On the stand-in, hold for D rising was -28.2 ps from the held-high start and after four clock cycles, and -32.2 ps from the held-low start.
     - minor
     - The bench also finds setup for D rising and hold for both D edges at the first index point after both histories, each in a row of its own.
     - signoff's rows dff_setup_rise_history, dff_hold_rise_history and dff_hold_fall_history
