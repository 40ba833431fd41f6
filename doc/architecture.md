# oltap architecture

This is the project's working copy of the plan. It differs from the first plan in the row template's NMOS band and VSS implant strip, the pin names a cell table may use, the views a failed draw leaves and where the build writes them, the antenna areas of the LEF and the antenna deck on slice rows, the definition of margin_mv, the patterns and the trip point of the gap bench, the sizing range over both corners, the drawable limits, the sense inverter grid, the width rule and the sized rows of the cell table, the block's corners, fill cell, kept instances, supply connections, timing and latch-up check, the flip-flop ring's clock and start, the delay cells' unit, layout and use in the block, the Verilog models' ports and the benches that stand in for the logic check of olt_tap and olt_fill. The design review of these changes is recorded in doc/design_review.rst.

oltap is a cell generator and cell library for IHP SG13G2. It draws ganged-inverter threshold gates and the flip-flop and delay cells around them, characterises them with its own ngspice runs, tiles them into pitch-matched slice rows that its own channel router wires, and assembles a padded test die. The circuit is the one described in "CMOS Threshold Gate and Networks for Order Statistic Filtering" (Lee and Jen), section II. The library is signed off by the machine's `signoff` command, and only its verdict SIGNOFF PASS counts as signed off.

The project is written in Python with gdstk, numpy, networkx and pytest. KLayout is used through its Python module for layout reads and for the kit's PCells (seal ring, bond pads). OpenROAD, through OpenROAD-flow-scripts, places and routes the block that proves the cells route, and the top level of the die.

## The threshold gate

A (T/n) gate is n identical inverters whose outputs are wired to one node W, followed by a sense inverter. With k inputs high, k NMOS devices pull W down against n-k PMOS devices, so W falls in steps as k rises. The output Y is high when k >= T, so the gate is non-inverting. The width ratio r = Wp/Wn of the input inverters places the widest step of W between k = T-1 and k = T, and the sense inverter's trip point is placed inside that step with the largest margin at the worse of the two corners.

A weighted input of weight w is one inverter of w times the width, as in section III.B of the paper. olt_wtg2111_1 is a (3/5) gate with four inputs, and its input A has weight 2.

The gate draws static current whenever 0 < k < n. The current is measured for every input state, printed in the sizing report and the datasheet, and entered in Liberty as leakage power. It is not judged.

## Cells

| Cell | Function | Signal pins | Circuit |
|---|---|---|---|
| olt_tg1of5_1 | Y = 1 when at least 1 of A to E is 1 | A B C D E Y | five input inverters on W, sense inverter |
| olt_tg2of5_1 | at least 2 | A B C D E Y | as above |
| olt_tg3of5_1 | at least 3 (majority) | A B C D E Y | as above |
| olt_tg4of5_1 | at least 4 | A B C D E Y | as above |
| olt_tg5of5_1 | all 5 | A B C D E Y | as above |
| olt_wtg2111_1 | 2A + B + C + D >= 3 | A B C D Y | as above, A's inverter at twice the width |
| olt_inv_1 | Y = !A | A Y | inverter |
| olt_dff_1 | Q takes D at the rising edge of CLK | D CLK Q | static master-slave flip-flop with transmission gates, D entering through an inverter so that its pin reaches a gate |
| olt_dly2_1 | X = A after two delay units | A X | two delay units, the last inverter sized for drive |
| olt_pdly4_1 | X = A after S+1 delay units, S = 2*S1 + S0 | A S0 S1 X | four delay units in series, a 4:1 transmission-gate multiplexer on the unit boundaries, an output buffer |
| olt_tap | none | none | N+ tie under VDD in NWell, P+ tie under VSS |
| olt_fill | none | none | rails, NWell and implant continuity only |

olt_tap and olt_fill have no logic, so the bench rails, which measures the current between VDD and VSS through each of them at every corner, stands in for signoff's logic check.

Every cell also has VDD and VSS. The four central cells are olt_tg3of5_1, olt_dff_1, olt_dly2_1 and olt_pdly4_1. They are fully proved, including the routed block, before any other cell is drawn.

## Delay cells

A delay unit is two inverters in series. In the first, the pull-up is a stack of PMOS and the pull-down a stack of NMOS devices at L = 0.13 um, each with its own height and width (stack_p, stack_wp, stack_n, stack_wn). The second is a plain inverter (unit_wn, unit_wp). A unit does not invert, and every path from A to X has an even number of inversions, so both cells are non-inverting at every select code. The unit's columns are the same in every delay row of the cell table, which the table's reader checks, so one delay unit means the same thing in olt_dly2_1 and olt_pdly4_1. They are chosen by `oltap dlysize` from transient runs of a chain of three units on the schematic at both corners. A unit is admitted when its rise and fall delays lie within 20 % of each other at both corners, and the chosen unit is the admitted one of least olt_dly2_1 area whose olt_dly2_1 delay per unit area at typ (the larger of rise and fall at 50 ps and 5 fF) reaches the best of the kit's delay gates (sg13g2_dlygate4sd1_1 to sd3_1, by OpenSTA on the kit's Liberty). Equal stacks cannot meet the 20 % rule, because the PMOS is the weaker device, so the PMOS stack is the shorter or the wider one.

olt_dly2_1 is two units, and the second unit's second inverter is the output inverter (output_wn, output_wp), which drives the pin. It is the hold-fix cell of the library.

olt_pdly4_1 is four units in series with taps after each unit (T1 to T4) and a two-level multiplexer of transmission gates. The first level, switched by S0, picks T1 or T2 and T3 or T4. The second level, switched by S1, picks between the two. Two inverters (buffer_wn, buffer_wp, then output_wn, output_wp) buffer the result onto X. S0 and S1 each enter through an inverter, and a second inverter makes the true phase (select_wn, select_wp), so each select pin reaches one gate. X = A after S + 1 units, S = 2 S1 + S0. The select inputs set a configuration: they are held steady while A moves, and a change of select while A moves can glitch X, which the datasheet states. Liberty therefore has one A-to-X arc for each code, with `when` and `sdf_cond`, and S0 and S1 have capacitance and no arc, because X = A does not depend on them. The delay rises with the select code at every grid point, corner and edge, which `oltap monotonic` checks on the Liberty that the characteriser has just written.

## Process and corners

Every device is sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um, and the supply is 1.2 V. No device of another length or kind is used. The kit's ngspice models are loaded as the kit's `.spiceinit` sets them up.

| Corner | Process | VDD | Temperature | Role |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.20 V | 25 C | typical |
| slow_1p08V_125C | ss | 1.08 V | 125 C | slow |
| fast_1p32V_m40C | ff | 1.32 V | -40 C | added after the first release |

Corner names follow the kit's Liberty files, so every figure can be set beside the kit's own cell at the same corner. The two corners of the first release are fixed in the locked specification, signoff/oltap.limits.toml.

## Sources and views

Each cell has three sources that are written apart, so that a mistake in one shows up in LVS or in the logic check instead of being copied into the others.

| Source | Where | Gives |
|---|---|---|
| Function | the cell table, cells.toml, column `function` | the Verilog model and the Liberty function |
| Schematic | oltap/schematic.py | the CDL netlist |
| Layout | oltap/layout/ | the GDS |

The cell table also holds the structure (threshold, weights, stack height, finger counts) that the schematic and the layout read. The function column is written by hand as a Boolean expression and is never computed from the structure columns. The layout code gets device sizes and pin names, never the schematic's netlist, and the schematic is never derived from the layout. A pin may not take the name of a net that the family uses inside the cell (W in a threshold gate), of a supply, or of ngspice's ground (GND), because the schematic, the layout and the simulator would join the two silently. Names are compared without regard to case, because ngspice and netgen fold it, and a pin name must be upper case letters, digits and underscores. The cell table's reader refuses any other row.

`oltap draw` writes every view of every cell into a fresh folder and replaces the views in build/ only when all of them were drawn, so a failed draw leaves the previous views in place and never a layout without its LEF. The extracted netlists of the cells drawn are removed at the same time, because they belong to the earlier layouts. A draw of named cells replaces those cells' files alone. The replacement takes two renames for each view folder (the old folder aside, the new one in), so a draw killed between renames (not a drawing error) can leave a view folder missing or old and new views side by side, and `make` always draws every cell again. A bad cell-table row stops the command with one line that names the file, the row and the field.

The LEF gives every signal pin the gate area on its net (ANTENNAMODEL OXIDE1 and ANTENNAGATEAREA) when the net reaches a gate, and the diffusion area (ANTENNADIFFAREA) when it reaches source or drain diffusion, whatever the pin's direction, in the form of the kit's own LEF (its sg13g2_sighold carries both on one pin). OpenROAD counts a pin as a gate only when it is an input with a gate area, and adds up the diffusion areas of every pin on a net. Both areas are computed from the drawn shapes by following each pin's net through Metal1, Cont, GatPoly and Activ, so that OpenROAD's antenna repair sees the gates behind oltap's inputs. An input that reaches no gate, or a signal pin that reaches neither, stops the LEF writer.

| View | File | Committed | Made by |
|---|---|---|---|
| Layout | build/gds/CELL.gds | no | oltap draw |
| Schematic | cdl/CELL.cdl | yes | oltap draw (build/cdl) |
| Abstract | lef/CELL.lef, with each pin's antenna gate or diffusion area | yes | oltap draw, from the drawn shapes (build/lef) |
| Extracted netlist | build/extracted/CELL.spice | no | signoff extract |
| Timing and power | lib/oltap_CORNER.lib | yes | oltap characterise (build/lib) |
| Verilog | verilog/CELL.v | yes | oltap draw (build/verilog, the function with signal ports only, as in the kit's models) until the cell has Liberty; from then on oltap characterise alone, which writes the function and a specify block from the typical Liberty, and the draw no longer writes or replaces build/verilog for that cell |
| Datasheet | doc/datasheets/CELL.md | yes | oltap datasheet |

Every committed view is generated and names its generator in its first line. The build writes views under build/ only. `make views` copies them into the committed folders after a change, and neither `make` nor `make check` runs it, so in CI signoff's rebuilt check compares freshly built views with the committed ones, and .ci/run fails when the build has changed a committed file.

## Flow

| Step | Command | Tools | Output |
|---|---|---|---|
| Set-up | make setup | pip, apt-get | the package and its Python dependencies |
| Sizing | oltap size, outside `make` | ngspice | build/sizing/sizing.json, doc/sizing.md |
| Drawing | oltap draw | gdstk | build/gds, build/cdl, build/lef, build/verilog |
| Extraction | signoff extract signoff/oltap.toml | Magic | build/extracted |
| Characterisation | oltap characterise | ngspice | build/lib, build/verilog |
| Routed block | make block (oltap block, which runs oltap taps) | OpenROAD-flow-scripts, OpenSTA | build/block |
| Slice rows | oltap slices | gdstk, networkx | build/slices |
| Test die | make die | oltap, OpenROAD-flow-scripts, KLayout | build/die |
| Sign-off | signoff run signoff/oltap.toml, then signoff/oltap_die.toml | signoff | build/signoff |
| Block report | oltap blockdoc, after a sign-off run and outside `make` | oltap | doc/block.md |

The README gives two commands. `make` runs set-up and every build step (the main job). `make check` runs set-up, the build, the tests and both sign-off runs. .ci/run calls `make check`, prints signoff/pending, and fails when a sign-off run ends in SIGNOFF FAIL or a test fails.

Each ngspice run is single-threaded and has a run folder of its own. Runs go through one worker pool whose size is the number of cores, shared by sizing, characterisation and benches. Every search is bounded by a count of steps. Mismatch and pseudo-random streams use fixed seeds.

## Sizing

The sizing step follows section II.B of the paper for each T of n = 5.

1. Fit the thresholds VTN and VTP and the mobility ratio un/up from ngspice DC sweeps of sg13_lv_nmos and sg13_lv_pmos at the sizes used in the gates, at each corner. VT is the linear-region extrapolation at the point of maximum transconductance with |VDS| = 50 mV, and un/up is the ratio of the fitted transconductance factors per square.
2. Take VIH and VIL of the sense inverter from its DC transfer curve (the two points of slope -1), starting from a sense inverter of equal drive.
3. Compute r_max from the T/(n-T) bound as printed in section II.B, and r_min from the (T-1)/(n-T+1) bound. In the shared copy of the paper r_max has two damaged symbols (the fraction T/(n-T) is set as a binomial, and VIL appears as V_TL). r_min is printed with V_TH where the derivation has VIH, and with V_TH (V_TH - 2 V_dnp) in its denominator where the derivation, like the printed r_max, has VIH (VIH - 2 V_dn). The project uses the derived form and the report prints the printed one beside it. Both bounds equate the linear-region currents of the conducting NMOS and PMOS with the wired node at the sense inverter's input limit, r_max at VIL with T inputs high and r_min at VIH with T-1 inputs high. The report states this reading. At T = 1 the lower bound is 0 and at T = 5 the upper bound is infinite. An open bound is closed by the drawable limit, and the report prints both the paper's bound and the project's limit. The narrowest device is the narrowest that the layout generator draws, a contact across the active area (Cnt.a + 2 Cnt.c = 0.30 um), which is wider than rule Act.a (0.15 um). The widest is the height of the template's device band times the gate's finger count, so a gate whose range lies beyond one finger (olt_tg5of5_1) gets more fingers in the cell table. The bounds use the linear-region current as the paper does, also where the node voltage puts a device past the edge of its linear region (the NMOS at VIH, at both corners), and the report says so.
4. Search r inside the range that both corners allow, from the larger of the two r_min to the smaller of the two r_max. An empty range is reported as its own line, and the wider search then gives the r that is drawn. Search it by DC simulation of the gate's schematic at both corners. For each r, the sense inverter is sized for the largest worst-corner margin, because an inverter at L = 0.13 um can only trip in a limited band (the one-finger pairs of 0.30 um and wider trip between about 0.52 and 0.66 V at typ, doc/sizing.md). Its sizes come from a grid of 48 ratios spaced geometrically over the drawable range, each a one-finger pair with the NMOS at 0.50 um where the PMOS is drawable and the nearest drawable pair otherwise, whose trip points are simulated once for each corner. The gate is then simulated again with the pair chosen. Its trip point inside the gate, found with W forced as in the gap bench, must agree with the inverter's alone within 2 mV; on the schematic they agree by construction, so the check only catches a difference between the two decks (models, temperature, options). The static current of the choice is the highest over every input pattern at the typical corner. The chosen r gives the largest worst-corner margin, and where that margin is positive, among values of r within 10 % of it the one with the least static current is taken. Where the best margin is not positive, the r of the largest margin is taken and the report says so. Once the sense inverter is chosen, r_min and r_max are computed again with its VIL and VIH, and the report prints both sets. The chosen r must also leave positive margins against VIL and VIH at both corners, or the report says that it cannot.

The width of olt_tg3of5_1 is chosen at three NMOS widths: 0.15 um (rule Act.a, searched but not drawable by the generator), 0.30 um and 0.50 um. At each width the ratios within 10 % of the best margin are timed on the schematic at typ_1p20V_25C, 50 ps and 5 fF, worst over every arc, side state and edge, with the characteriser's decks, and the least static current whose delay stays within 117 ps is that width's pick. The 117 ps is 0.4 of the kit's 292 ps for the same function. The drawn width of least current wins. Because margin alone favours a sense inverter that trips low, which is slow, the search's own choice at a width can miss the delay limit by far, while another ratio within 10 % of the best margin meets it. The other gates take the search's choice, and their timed ratios are printed for information. Every gate starts from the NMOS width of the width rule, and the NMOS is widened or narrowed within its band where a ratio needs it (olt_tg1of5_1 gets a 0.91 um NMOS). The searched range is always the paper's range clipped to the drawable limits, and a ratio that no drawable pair reaches is not simulated. The fits are made once, at olt_tg3of5_1's sizes, for every gate; un/up changes with the width (the review of this section saw 16 % between 0.30 and 1.0 um), which the search, not the bound, absorbs. A weight-w input is w unit inverters, so the limits apply to each unit. The finger count is set in the cell table, the least count whose range is not empty (one for every gate but olt_tg5of5_1, which needs five). Where no ratio at a drawn width meets 117 ps, the search's choice at the cell table's width is drawn and the report says so. The redrawn cell's extracted delay at the comparison point is given beside the schematic figure in the closing of each change and is not held to the 117 ps, which the width rule applies to the schematic. A timing run that the characteriser's checks refuse leaves its ratio without a delay, and such a ratio is never picked.

The cell table holds a row for every threshold gate with the sizes of the study. A gate that is sized but not drawn yet has drawn = false, and every command but the sizing study reads only the drawn rows. `oltap size` runs outside `make`, as `oltap dclevels` does, because its figures do not change unless the cell table, the corners or the kit change, and doc/sizing.md is committed.

The report, doc/sizing.md, prints for each gate the fitted values, r_min, r_max, the chosen r, every level of W, each gap with its margin at both corners, and the static current for every k. Beside each margin it prints the margins against the sense inverter's VIL and VIH, because a trip point a few millivolts inside the gap leaves Y far from a logic level (W 10 mV below a trip point of 0.621 V gave V(Y) = 0.794 V at typ). The specification's rows judge the margin against the trip point. Where the best r inside the bounds leaves no margin, the report says so, the gate's margin row stays failing, and the search over a wider range is reported beside it as a separate line. Each fitted figure is compared once with the same quantity found by a second method (the mobility ratio from linear-region currents at a fixed overdrive, VT at a constant current with the known offset between the two definitions stated), and r_min and r_max once with a hand calculation in the tests. The bounds are tested at T = 1, 3 and 5.

After drawing, the bench gap_CELL, written from the cell table by `oltap gapbench` and committed as benches/gap_NAME.sp, measures the same levels on the extracted netlist and prints margin_mv and the static current. Because every input pattern uses different devices, and under local mismatch each gives a different W, the bench applies every input vector whose weighted sum (from the structure columns) is exactly T-1 and every one whose sum is exactly T, and takes the lowest W of the first set as W(T-1) and the highest W of the second as W(T). For a gate of unit weights these are the C(n, T-1) and C(n, T) patterns. For olt_wtg2111_1 they are {A, B+C, B+D, C+D} and {A+B, A+C, A+D, B+C+D}. margin_mv is signed: it is the smaller of W(T-1) - Vtrip and Vtrip - W(T), so a trip point outside the gap gives a negative margin and the limit of 0 mV can fail. Vtrip is the point where V(Y) equals V(W) in the same sample, found by sweeping W itself from 0 to VDD through a voltage source on the wired node, with the input inverters connected. The source is joined to W through a resistor that `alter` sets to 1 mOhm for the sweep and to 1 TOhm while the patterns are applied, with no reset between them, so the mismatch draw is kept. A sweep of one input across the gap moves W only between W(T-1) and W(T), so it finds no crossing in exactly the case where the trip point lies outside the gap (a trip point of 0.419 V against W(3) = 0.431 V gave none). A sweep that finds no crossing fails the row. Every pattern and the sweep of one sample run in one ngspice circuit, so they share the mismatch draw. The arithmetic is tested with a trip point just outside each end of the gap. Its specification rows are in the locked limits file.

## Row template

The slice template is one table, oltap/template.toml, read by every layout generator, the tiler and the LEF writer. Design-rule values are read from the kit's rule file (libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json) and layer numbers from the kit's layer properties (sg13g2.lyp), never typed in.

| Entry | Value | Reason |
|---|---|---|
| Slice height | 3.78 um | one CoreSite row, so every slice is also a row cell for OpenROAD |
| Site | 0.48 um | CoreSite |
| Bit pitch | the widest slice of the five-tap filter, in whole sites | fixed once olt_dff_1 is drawn |
| VSS rail | Metal1, 0.44 um wide, centred on y = 0 | as the kit's cells, so they abut |
| VDD rail | Metal1, 0.44 um wide, centred on y = 3.78 | as above |
| Pin layer | Metal1, each signal pin covering at least one Metal2 track | the channel router and OpenROAD reach it with Via1 |
| Track pitch | Metal2 vertical 0.48 um, Metal3 horizontal 0.42 um | the kit's technology LEF |
| NWell | from y = 1.75 um to 0.39 um above the cell, 0.24 um past each side | merges with abutting and flipped rows and with kit cells |
| pSD | a band across the whole cell width from y = 1.76 to 3.60 um, with every PMOS gate at least 0.30 um inside it | rules pSD.i and pSD.b; neighbours' bands merge |
| Device bands | PMOS active area within y = 2.06 to 3.30 um, NMOS active area within y = 0.48 to 1.44 um | pSD.i, NWell spacing to N+ active area, and pSD.j and Gat.d toward the tie under VSS of an abutting or flipped neighbour (0.15 um tie, 0.03 um pSD overhang) |
| VSS implant strip | pSD from y = -0.18 to 0.18 um across the cell, 0.07 um past each side, in every cell | the kit's cells have a tie under VSS whose pSD alone is under pSD.k, so it must merge with its neighbours' |
| Taps | none inside logic cells; one olt_tap in every slice, at least two sites wide | rules LU.a (20 um), Act.d and pSD.k (least tie and implant areas) |

The NWell and pSD edges above are starting values. They are confirmed by signoff's abutment check, which also places each cell beside kit cells, and any change is made in the table alone.

## Threshold gate layout

A threshold gate is one row of NMOS and one row of PMOS with shared diffusion. The sense inverter comes first, with its output Y on the left edge, and the input inverters follow in pairs that share a drain on W, so that a five-input gate has six gates at the contacted pitch (Gat.a + 2 Cnt.f + Cnt.a). Sources run straight to the rails. The drains on W are joined by one Metal1 strap above the NMOS and one below the PMOS, and the two straps are joined through the column over the sense gate's poly contact, so no Metal1 crosses between the NMOS and PMOS drains. The input poly contacts lie between the two straps in two staggered rows, which leaves each input pad room to reach a Metal2 track with a Via1. The cell width is whole sites, so a pin on a track stays on a track when the cell is mirrored. Y is a Metal1 bar left of the sense gate, widened over the PMOS to reach its track. The first diffusion's position is searched in grid steps, a bounded number of them, until every pin reaches a track.

## Delay cell layout

A delay cell is one row of NMOS and one row of PMOS, and every unit is one strip of diffusion: the stack output's contact, the stack at the uncontacted pitch (Gat.a + Gat.b), the rail's contact, the second inverter's gate and its output's contact, then a break to the next strip. A side whose stack is shorter leaves its last columns off its row, and those columns reach the stack's poly bar from the other side. The unit has two wiring levels between the rows. On the lower one a poly bar joins the stack's gates and carries the input, taken on a contact beside the previous strip's output strap and carried on poly under the unit's own stack-output strap. On the upper one a Metal1 line joins the stack output's strap to the second gate's contact, which sits toward the rail column so that it keeps M1.b from the output strap. olt_dly2_1's data pin is a contact on the first unit's bar, and its output pin is the last strap with a flag on the lower level, each covering a Metal2 track. The first unit is moved in grid steps, a bounded number, until both pins reach a track.

olt_pdly4_1 takes its four units in the same form, then the multiplexer, the select inverters and the buffer. The multiplexer is three strips, two for the first level and one for the second, and each strip holds two pass gates that share their output diffusion, with Metal1 straps on the three diffusions and split gates. The false phase of the level's bit reaches column a's NMOS and column b's PMOS and the true phase the other two halves, on three poly lines between the rows: the true phase's line runs through the strip at the middle level, and the false phase leaves on the lowest level to the left and on the highest to the right. Each line ends on a Metal1 piece in a widened break, which carries it to a Metal2 line. The select inverters and the buffer are drawn as units of one-device stacks. The taps, the first level's outputs, the multiplexer's output and the four phases run on Metal2 lines at seven levels over the cell, each between Via1 landings on its straps and pieces. The levels are found by a bounded search that keeps every landing M1.b from the strips' own pads and pins and every line passing over a select pin Mn.b from that pin's own landing. The LEF gives the Metal2 and Via1 as obstruction. The select pins' and the output's Metal1 each cover a Metal2 track, and their landings on it keep Mn.b from the cell's Metal2.

## Characterisation

oltap characterise reads the netlists that `signoff extract` writes and never the schematic. Liberty uses the kit's units and thresholds (delay at 50 %, slew 20 to 80 %) and the kit's 7 by 7 index of input slew and output load, so that any table can be compared with a kit cell point by point. The slew index adds 50 ps and the load index adds 5 fF, so that the kit comparison point is a table entry, and the Verilog models' specify delays are the typical Liberty's entries at that point.

- Combinational arcs have no `when`, and each table entry is the slowest side state at that point. All side states are simulated at the four corners and the centre of the kit's 7 by 7 grid and at the kit comparison point. The full grid is then run for every state that is the slowest at one of these points for either edge, and every table entry, internal_power included, is the largest value over those states. The spread between states at the kit comparison point is recorded in the characterisation report.
- Inputs are driven by one normalised gate-output waveform, the same one that signoff's [models] waveform is given, because a threshold gate's delay depends on the tail of its input edge. The first review found a straight ramp 7 % off a schematic ring's stage delay. On a ring of ten extracted olt_tg3of5_1, each output carrying the wire estimate below, and a kit inverter at typ_1p20V_25C (`oltap ringstudy`, characterisation report, section Ring study), Liberty summed gate by gate at each gate's measured slews and own load is 1.6 % slower than the ring's stage delay, with the inverter's measured delays taken out of the period, and Liberty from a ramp whose 20 to 80 % time is the slew is 1.9 % faster. The two differ by less than the study resolves, so the normalised waveform is kept because signoff's arcs check simulates with the same waveform.
- The load index is the kit's, with points added at the loads that the ring stages present (the next stage's input capacitance and, until the ring rows are routed, a Metal2 wire of one cell width and one row height at the technology LEF's area and edge capacitance, about 0.7 fF).
- Internal energy excludes the static current of the settled input states, which is in leakage_power. leakage_power is given for every input state, and cell_leakage_power is their mean. The static current of the state before an edge is taken up to the input's 50 % crossing and that of the state after it from then on, and each Liberty header says so. One arc of olt_tg3of5_1 is compared with signoff's own figure and with a hand calculation from small-signal figures of W and Y. The same comparison on olt_tg5of5_1, whose two static currents differ by five orders of magnitude, comes when that gate is drawn.
- olt_pdly4_1 has one A-to-X arc for each select code, with `when` and `sdf_cond`.
- olt_dff_1 has clock-to-Q, setup and hold on D (bisection on a 10 % push-out of clock-to-Q, a fixed number of steps), and minimum pulse widths on CLK. Each setup, hold and high pulse bisection runs from the operating point with CLK held low and again from that with CLK held high, whose falling edge comes first, and the table takes the larger. Held low, a stack node of the master's feedback clocked inverter floats at its leakage level, where a running clock never leaves it. Held high, the node stands where a long high phase leaves it, which gives D falling a longer setup time. A low pulse starts from CLK held high. Signoff's bench dff_history compares setup and hold for both D edges after a 1.5 ns clock and after 200 ns of CLK high with the Liberty.
- Pin capacitance is charge over swing.

One ngspice process runs a whole table in a control loop, so the process count stays small. Each kind of figure that signoff does not simulate again (sizing figures, ring stage delays, the kit comparison) is compared once with a hand calculation or a second simulation in the tests, closely enough to catch a factor of 2 or a swapped edge.

## Routed block

The block olt_osf5 is an order statistic filter bank, and it grows with the library. In its full form a chain of olt_dff_1 holds a five-sample window, olt_tg1of5_1 to olt_tg5of5_1 give all five order statistics of it, olt_wtg2111_1 gives a centre-weighted median, olt_dly2_1 fixes hold on the data input, olt_pdly4_1 delays the median output under the control of two ports, and olt_inv_1 gives an inverted output. The Verilog instantiates the cells directly. At every step the block uses every row cell drawn so far, and kit cells stand in for cells not drawn yet (sg13g2_dfrbpq_1 for the window until olt_dff_1 exists), so signoff's routed check runs from the step after olt_tg3of5_1 gets its Liberty.

Each channel takes its data input through one olt_dly2_1 before the window's first flip-flop, which holds the input past the clock tree's insertion delay, so hold repair needs no kit delay cell there. olt_pdly4_1 takes channel 0's output onto a further output, dout_dly, with its code from two input ports, dsel. dsel is a setting and has no timed path (a false path from the ports, with its reason in the SDC). dout_dly carries up to four delay units after the clock-to-output path, more than a clock period at the slow corner, so it has a three-cycle setup path with its hold check kept on the launch edge (a multicycle exception with its reason in the SDC). A two-cycle path left -0.44 ns of setup slack at slow. `oltap block` counts the instances of every olt_* logic cell, olt_dly2_1 and olt_pdly4_1 among them, in the final database against the Verilog, so a delay cell that timing-driven placement or the resizer removed fails the run.

OpenROAD-flow-scripts runs it on the ihp-sg13g2 platform, with oltap's LEF and GDS added (ADDITIONAL_LEFS, ADDITIONAL_GDS) and its typical and slow Liberty (ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS; on this platform ADDITIONAL_LIBS alone is not read), a tap script that inserts olt_tap within the latch-up distance of every cell (the platform's own inserts none), olt_fill in FILL_CELLS in place of sg13g2_fill_1, a track script with the technology LEF's pitches (the platform's own puts Metal2 at 0.42 um), a core origin on the site grid, and a core wide enough for the platform's TopMetal1 straps (about 95 um). FILL_CELLS holds olt_fill alone, which is one site wide and so fills every gap. The flow reads only the typical Liberty unless CORNERS is set, so the block sets CORNERS = typ slow, the flow's own corner keys (it reads TYP_LIB_FILES and SLOW_LIB_FILES, which hold ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS). Global placement removes buffers when it is timing-driven, and olt_dly2_1 is a buffer by its function, so every olt_* instance is marked dont_touch right after the synthesised netlist is loaded, before the floorplan step's repair_timing, and every olt_* cell is in DONT_USE_CELLS, so that the resizer neither removes nor inserts oltap cells. The same script first joins the supply pins of every instance to VDD and VSS, because the power grid's global connection skips an instance that is marked dont_touch and would leave its supply pins off their nets in the database. `oltap block` (run by `make block`) checks its inputs and stops with one line naming the file when a LEF, GDS or Liberty file is missing, FLOW_HOME is unset or the track script disagrees with the technology LEF. It runs the flow on the cores that the process may use (NUM_CORES), with XDG_RUNTIME_DIR under build/block so that the flow's picture step writes nothing outside it, and a failed stage stops it with the stage and its log named. The flow's own `make lvs` fails as installed and is not used, because signoff's routed check is the block's LVS. The tap script calls tapcell with a distance of 12.5 um, which puts olt_tap every 25 um along each row and 12.5 um along from the taps of the next row. At 20 um along a row (a distance of 10 um) olt_pdly4_1, 22.56 um wide, fitted between no two taps and detailed placement failed.

After the flow, `oltap block` reads the result. It counts the instances of every olt_* logic master in the final database against the Verilog as the flow's Yosys reads it (the top module of its canonical RTLIL, before synthesis), fails on any difference, and refuses a Verilog that puts an olt_* cell in a submodule, whose count would need the hierarchy multiplied out. It fails on any supply pin that is on no net in the final database and on any log line in which the global connection skipped an instance. It checks from the floorplan's log that each of oltap's Liberty files was read at its own corner, and compares the database's signal wire length with the detailed router's last total, which must agree within 5 % because the two count vias differently. signoff's routed check judges the GDS and the database.

OpenSTA reads the final netlist, SDC and the flow's one extraction with the kit's and oltap's Liberty at each corner. The extraction comes from the platform's single set of RC rules and is read for both corners, so the slow corner is timed with typical wire RC. It reports the worst setup slack (recovery included) and the worst hold slack (removal included) over every path group at each corner, with the SDC's port delays as written. The period that a corner implies is the SDC's period less that corner's worst setup slack. Hold at the fast corner is not timed until oltap has Liberty for fast_1p32V_m40C.

signoff's DRC of the block runs the kit's main deck, which holds LU.b (N+ active within 20 um of a substrate tie), and its extra rules, which hold LU.a (P+ active in an NWell within 20 um of an N tie of that NWell); signoff's report on the block lists both rules. The kit's deck flags an active area only when no part of it lies within 20 um of a tie, so a long active with one end near a tie passes it even where its far end does not meet the rule's "any portion". The project's tap check, `oltap taps`, therefore measures both rules a second time and more strictly. It reads the final DEF for the placements, the LEF files for the cells' sizes and origins, and oltap's GDS and the kit's sg13g2_stdcell.gds for the Activ, GatPoly, NWell and pSD shapes, so a master without GDS stops it. Active areas that a gate crosses are MOS areas and the rest are ties, whether they lie in olt_tap or in a kit cell with its own ties. For each MOS active area it takes the largest distance from any corner of the area's box to one tie, with each tie split into rectangles, and the least of these over the ties that count (for LU.a only the N ties in the same NWell), so its figure is never below the straight-line distance from any point of the area to its nearest tie. Its tests hold a case just past 20 um and one just inside for each rule, two taps at unequal distances in both orders, a flipped row, a tie in another NWell, a long active that the kit's deck would pass, and a missing, garbled or tapless DEF.

doc/block.md is written by `oltap blockdoc` from the block's record and signoff's last report. It runs outside `make`, after a sign-off run, and the page is committed, as doc/characterisation.md is, because it holds the flow's wall time, which changes from run to run. It gives the block's design, size, cell counts, utilisation, wire length, slack at both corners, tap distances and the flow's wall time, and names the runs that made them.

## Slice rows and the channel router

The tiler places slices left to right at the bit pitch in rows of the template. The five-tap filter slice row holds four olt_dff_1 slices, each with its olt_tap, and the olt_tg3of5_1 slice. Stacked rows (the 32-stage chain, the rings) alternate orientation so that rails are shared.

The channel router is the left-edge algorithm. Horizontal trunks run on Metal3 tracks and vertical branches on Metal2 tracks, with Via1 onto the Metal1 pins and Via2 at each trunk. A channel with pins on both sides is ordered by its vertical constraint graph, and a cycle is an error that names the nets, never a silent overlap.

Before LVS, the routed row's connectivity is read back from its drawn shapes (Metal1, Via1, Metal2, Via2, Metal3, pin labels) into a networkx graph and compared with the graph of the intended netlist. A patch that drops one channel segment must make that comparison fail. Each slice row is also listed as a cell in the sign-off configuration, so drc, lvs and pex judge it.

## Test die

| Block | Contents | Pads |
|---|---|---|
| Rings | a ring for each central cell, each with a divider of olt_dff_1 toggle stages to its own pad | one output each |
| Shift register | 32 olt_dff_1 in a chain | data in, clock, data out |
| Median filter | olt_tg3of5_1 on five consecutive taps of the chain | filter out |
| Threshold array | olt_tg1of5_1 to olt_tg5of5_1 on shared inputs A to E | five in, five out |
| Supplies | core and I/O | VDD, VSS, IOVDD, IOVSS |

About 25 pads of 80 um by 180 um need a die of at least 1,120 um a side, so the die is planned at 1.25 mm square.

A threshold gate's ring ties all inputs but one so that the free input is sensitive (T-1 tied high, the rest low), chains ten such gates and adds one olt_inv_1 as the inverting stage. The delay cells' rings chain their cells the same way, and olt_pdly4_1's ring takes its select code from pads. The flip-flop's ring is a toggle loop that carries one transition. An olt_dff_1 with D = !Q drives two olt_dly2_1 in series (the loop delay) to Qd1, and one more olt_dly2_1 gives Qd2. The clock is OR(AND(OR(Qd1, Qd2), NAND(Qd1, Qd2), startb), P), built from olt_tg3of5_1 gates with tied inputs (two tied high gives OR3, one high and two low gives AND2, two low gives AND3) and olt_inv_1, where startb is the start pad's level through two olt_inv_1 and P is a pulse made from its rising edge. Each toggle of Q therefore comes back after the loop delay as one clock pulse about one olt_dly2_1 long, and the pulse does not depend on the flip-flop's own answer. Q's period is the sum of the loop delay, the detector and clock-to-Q for each edge of Q. A detector on Q and its delayed copy, as in the first plan, gives a clock pulse that lasts until the delayed copy catches up, and any start pulse merges with the answering pulse, so that ring stops after one toggle. P is AND(startb, NOT startb delayed by olt_dly2_1). Because the detector is gated by startb, the ring runs only while start is high. With start low the clock stays low and any transition left in the loop at power-up drains out within about three olt_dly2_1 delays, so the ring is at rest whatever state the supply ramp leaves. Without the gate a ramp of the supply can leave a transition in the loop, and the ring runs with start low. Start's rising edge then adds exactly one transition, and its falling edge stops the ring. A restart needs start low for longer than the loop takes to drain. The pulse conditions hold at both corners at the ring's own slews, on the narrower of the two clock pulses (the NAND path has one gate more than the OR path, so the pulses after a rising and after a falling Q differ): the start pulse ends before the first answering pulse arrives, the clock pulse is shorter than the loop delay and longer than the flip-flop's minimum high pulse width, the clock low time is longer than its minimum low pulse width, and D = !Q changes after the hold time. The ring's transient ramps the supply with start low from each of the eight states of Q, Qd1 and Qd2, drives start with a slow edge (as a pad would) that stays high for many ring periods, checks that the ring runs with one transition while start is high and stops after it falls, and restarts it after a short low time on start. Every ring bench fixes its maximum time step at 2 ps or less, because the period of a ring moved by 1.4 % between steps of 2 and 10 ps, and the same ring at half that step must agree within 0.2 %. Each ring is shown to oscillate in an ngspice transient at both corners before it is drawn. For each ring of gates or delay cells, the ngspice period of its extracted netlist implies a stage delay that must lie within 5 % of the value computed from Liberty at the ring's own slews and loads. For the flip-flop's ring the period itself is compared with the sum from Liberty of every arc in the loop (clock-to-Q, two olt_dly2_1, the detector and the clock OR), for each edge of Q, and the arcs are printed beside it. A loop delay taken from the period would carry the errors of the other arcs, scaled up (with every arc within 5 %, the loop delay could be 12.5 % off), and would put an error of olt_dff_1 onto olt_dly2_1. Every ring has an enable from a pad. A threshold gate's ring takes it on one of the inputs of its first stage that would be tied high, so that a low enable holds that stage's output low, and the flip-flop's ring takes its start. The divider's first clock pin is counted in the ring's own loads. The division ratio and the output pad are chosen from the pad cell's Liberty at the tester's load (sg13g2_IOPadOut16mA rises in 3.55 ns into 15 pF at typ, while the rings run at hundreds of MHz), and the divided period must be exactly 2^N times the ring's in the transient.

The blocks are slice rows built by the tiler and the channel router and are placed as hard macros. OpenROAD-flow-scripts builds the top level with the ihp-sg13g2 pad ring (sg13g2_io cells and bond pads), the macros' power grid and the routes to the pads. The kit's seal ring PCell and the kit's metal fill are added in the top cell. signoff does not run antenna rules, so every slice row, at the step that builds it, and the die run the kit's antenna deck as the project's own check. Both the deck and OpenROAD's check_antennas after repair must be clean. They differ: the technology LEF's ratios are not the deck's, and the deck decides whether a net has a diode only after every metal layer is joined, so a gate whose driver is reached only through a higher metal is judged at the diode limit on the lower layers, while check_antennas follows the layer order. The tiler writes each slice row's LEF with the summed gate and diffusion areas of the cells behind each pin and the row's own metal and cut areas on each pin's net, layer by layer (ANTENNAPARTIALMETALAREA, ANTENNAPARTIALCUTAREA), so that OpenROAD's antenna repair at the die sees them. The die is signed off in its own configuration, signoff/oltap_die.toml, whose limits file is locked when the die is built. The die step starts with the pad ring and one macro through DRC and LVS, because Magic's extraction of the sg13g2_io cells and OpenROAD's power grid over oltap's macros are not yet proved, and only then fills the core.

An Icarus Verilog bench runs the filter's structural netlist, with the cells' Verilog models, against a Python rank-order model over a pseudo-random stream kept in tests/cases.

## Verification

| What | How |
|---|---|
| DRC, abutment, LVS, extraction, LEF, originality, routed block | signoff, drawn group |
| Function after extraction at typ and slow, all input vectors | signoff, logic check |
| Liberty against ngspice, Verilog and Liberty agreement | signoff, liberty and arcs checks |
| Gap margins, ring stage delays | signoff, spec rows on the project's benches |
| Committed views equal to rebuilt ones | signoff, rebuilt check |
| Planted faults | signoff, faults check |
| Sizing, template, router connectivity, pdly4 monotonicity, filter bench | pytest |
| Antennas of slice rows and the die | the kit's antenna deck, as the project's own check |
| The block's tap distances, kept instances, supply connections, Liberty corners, wire length and slack | `oltap block`, as the project's own checks, with pytest tests |

The project writes no check that signoff makes and does not wrap or test signoff. Its own checks (connectivity, monotonicity, ring delay error, filter bench, the antenna deck on slice rows and the die, the block's tap distances, instance count, supply connections, Liberty corners and wire length) are product code with tests: a case just past each limit, unequal values in both orders wherever a worst or least is picked, and a missing or garbled input, which must fail.

| Fault | Patch | Must fail |
|---|---|---|
| wtg_heavy_swap | gives B the double-width inverter of olt_wtg2111_1 in schematic and layout | logic |
| pdly4_select_swap | swaps S0 and S1 in olt_pdly4_1's schematic | lvs |
| channel_segment_drop | drops one Metal3 trunk segment of the filter slice row | the connectivity test |

Each fault is a patch under tests/faults/, applied by signoff to a copy, whose first lines say that it is a deliberate test bug. A fault is added with the part that it tests. signoff/pending lists every figure not yet met and every cell, row and fault of this plan that is not built yet, one row each with its reason, and is empty only when all are built and met.

## Repository

| Path | Holds |
|---|---|
| oltap/ | the Python package: kit, template, devices, layout, schematic, sizing, characterise, views, block, tiler, router, die |
| cells.toml | the cell table |
| cdl, lef, lib, verilog | committed views |
| signoff/ | oltap.toml, oltap.limits.toml (locked), oltap_die.toml, pending |
| benches/ | SPICE decks for the spec rows, and studies of parts not built yet under benches/studies |
| block/ | the OpenROAD-flow-scripts configuration of olt_osf5, with its track, tap and dont_touch scripts, its OpenSTA script and its database statistics |
| die/ | the die's top-level Verilog, pad list and flow configuration |
| doc/ | sizing.md, datasheets, design_review.rst |
| tests/ | pytest; tests/cases for inputs written here, tests/fixtures for files from elsewhere, tests/faults for patches |

GDS, extraction output, DEF, SPEF, waveforms and logs are never committed.

## Order of work

1. The package, the kit reader, the template, the device primitives, and olt_tg3of5_1 with olt_tap and olt_fill drawn, through signoff run in CI.
2. The characteriser, Liberty and Verilog for olt_tg3of5_1, with the energy convention and the ring-waveform check settled.
3. The routed block, first with olt_tg3of5_1 and kit flip-flops.
4. The sizing study, the gap bench, and olt_tg3of5_1 re-sized from it.
5. olt_dff_1 with its sequential arcs, added to the block.
6. olt_dly2_1 and olt_pdly4_1, the monotonicity test, the kit comparison and the select-swap fault, added to the block. The central cells are then fully proved.
7. olt_tg1of5_1, olt_tg2of5_1, olt_tg4of5_1, olt_tg5of5_1, olt_wtg2111_1 and olt_inv_1 with the heavy-input fault, the full olt_osf5, and the datasheets.
8. The tiler, the channel router, the five-tap filter slice row and the connectivity check with its fault.
9. The rings and their stage-delay rows.
10. The shift register, the median filter and the Icarus bench.
11. The padded die, its DRC and LVS.
12. The next release: insertion-threshold-gate networks for an eight-input filter (the paper's m = 2, k' = 3 example), a bit-serial integer filter, and more delay lengths.

## Budgets

| Budget | Limit | Planned |
|---|---|---|
| CI run | 60 minutes on the project's machine, which may have 2 cores | about 25 CPU minutes of characterisation, 3 to 9 minutes of block, about 10 minutes of signoff on the cells and about 15 on the die; recorded at every landing on the machine that ran it |
| Characterisation | about 6,100 transients at 0.13 to 0.24 s each on schematic netlists | olt_tg3of5_1 on the 8 by 9 grid: 35 ngspice processes, 75 s on eight cores and 210 s on two (step 2, characterisation report); input edges that do not switch the output are not characterised yet |
| Other steps | within the CI run | the installs, pytest, the mismatch gap benches (32 operating points and one sweep in each of 30 samples for a 3-of-5 gate; the sizing study runs outside CI, 90 s on eight cores) and the antenna deck, the die's own flow run, the ring transients and the antenna deck runs, each recorded at every landing on the machine that ran it |
| Arc accuracy | 5 % or 2 ps, as signoff judges | characterise the same extracted netlist signoff simulates, with the same input waveform |
| Rebuilt views | 1 % or 0.5 ps | deterministic ngspice runs, fixed seeds |
| Static current on the die | supplied through the core VDD pads | about 1.5 mA for a ring of ten 3-of-5 gates, about 0.75 mA for the five threshold gates of the flip-flop's ring, which have tied inputs and so always draw, and the threshold array and the median filter by input state |
| Submission | no GDS or extraction output | build/ is ignored |
