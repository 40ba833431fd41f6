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
     - signoff's logic check on olt_dly2_1 and olt_pdly4_1 at both corners, and a cell-table test of each path's inversion count (step 6, pending)
   * - R2
     - A toggle flip-flop clocked by OR and AND of Q and its delayed copy sees a constant clock once the copy settles, and the rest state is also ngspice's operating point, so the ring never starts.
     - serious
     - The clock is an XOR edge detector, AND(OR(Q, Qd), NAND(Q, Qd)), from olt_tg3of5_1 gates with tied inputs and olt_inv_1. The start pulse is made on chip from start's rising edge (case I1 below).
     - a transient of the ring at both corners, started by a slow start edge that stays high (step 9, pending)
   * - R3
     - The routed block used cells that are drawn only at step 7, while step 6 had to prove the central cells in it.
     - serious
     - The block grows with the library. It uses every row cell drawn so far, and kit cells stand in for the rest.
     - signoff's routed check at every landing from step 3 on (pending as ``oltap:routed``)
   * - R4
     - Every side state at all 49 grid points is about 45 CPU minutes of characterisation for two corners, which breaks the 60 minute CI budget on two cores.
     - serious
     - Side states are simulated at the four grid corners and the centre, and the full grid only for the slowest state found there.
     - the wall time of ``make check`` on two and eight cores, recorded at step 2 (pending)
   * - R5
     - The T/(n-T) bound divides by zero at T = 5 and the lower bound is 0 at T = 1, so a search of r stops at whatever cap it meets.
     - serious
     - An open bound is closed by the drawable limit, the sense inverter is sized for each r, and among r within 10 % of the best worst-corner margin the least static current wins. Both bounds are printed.
     - tests of the bounds at T = 1, 3 and 5 and a hand calculation of r_min and r_max for T = 3 (step 4, pending)
   * - R6
     - A ring of ten 3-of-5 gates and an inverter runs about 7 % slower per stage than a ramp-driven Liberty predicts, because the free input crosses the trip point late in its edge.
     - serious
     - One normalised gate-output waveform drives the characteriser and is given to signoff as its input waveform, and the load index gets points at the ring loads.
     - the ring error on a schematic ring at step 2, then the ring specification rows at step 9 (pending)
   * - R7
     - A T = 5 gate draws 319 uA with four inputs high and 0.7 nA with five, so its switching energy depends by a factor of 16 on where the static current is taken to change.
     - serious
     - The convention is fixed at step 2 by comparing one arc with signoff's figure and with a hand calculation. If signoff's definition cannot serve a contention gate, a 'tool:' row stands and the hand calculation stands in.
     - one arc against signoff's report and a hand calculation (step 2, pending)
   * - R8
     - The platform's track script puts Metal2 at 0.42 um and Metal3 at 0.48 um, the reverse of the technology LEF, so a narrow pin on the 0.48 um site can miss every Metal2 track.
     - minor
     - The block and the die use their own track script with the LEF's pitches. Every signal pin is drawn to cover a Metal2 track at the LEF's pitch with room for a Via1.
     - the template test of the track pitches against the technology LEF and the LEF test of pin coverage (this step), then signoff's routed check (step 3, pending)
   * - R9
     - A second method compared unlike quantities: the linear transconductance ratio (2.86) with the saturation current ratio (1.94), and VT by maximum transconductance (0.548 V) with VT at constant current (0.450 V).
     - minor
     - Each fitted figure is compared with the same quantity found by a second method, and the known offset of the two VT definitions is stated.
     - the sizing tests (step 4, pending). This step compares one level of W with a simulation of merged devices (doc/dc_levels.md).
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
     - Start's rising edge is turned into a pulse one olt_dly2_1 delay long, AND(start, NOT delayed start), and that pulse is ORed into CLK. The ring's transient drives start with a slow edge that stays high for many ring periods.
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
