# oltap

oltap draws, characterises and signs off ganged-inverter threshold gates for the IHP SG13G2 process, with the flip-flop and delay cells around them, as pitch-matched slices on the kit's CoreSite row. The circuit is the (T/n) gate of "CMOS Threshold Gate and Networks for Order Statistic Filtering" (Lee and Jen), section II: n inverters wired to one node W, followed by a sense inverter. The plan is doc/architecture.md.

## Use

On a fresh machine, from a clone of this repository:

    make
    make check

`make` sets up the project's Python environment in build/venv (installing python3-venv with apt-get where the system's Python lacks it, then the package and its dependencies with pip), draws every cell of the cell table, extracts the layouts with `signoff extract`, characterises the logic cells, checks with `oltap monotonic` that olt_pdly4_1's delay rises with its select code at every grid point of the Liberty just written, and places and routes the block olt_osf5. `make check` does the same, then runs the tests and the sign-off run.

`oltap draw` (run by `make` as `build/venv/bin/python -m oltap draw`) writes every view into a fresh folder and moves them into build/ only when every cell has been drawn, so a failed draw leaves the previous views as they were. A bad row of the cell table stops it with one line that names the file, the row and the field, and `--debug` adds the traceback. `oltap draw CELL ...` redraws the named cells alone and leaves the other cells' views in place.

The project needs these tools of the machine image on PATH: ngspice, Icarus Verilog (iverilog, vvp), Magic, Netgen, KLayout, OpenROAD (openroad, sta), Yosys and `signoff`, the machine's sign-off command, the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2, and OpenROAD-flow-scripts in $FLOW_HOME. `make` stops with a message naming any that is missing.

`oltap characterise` (run by `make` after the extraction) simulates every logic cell's extracted netlist in ngspice at both corners of the specification and writes build/lib/oltap_typ_1p20V_25C.lib, build/lib/oltap_slow_1p08V_125C.lib and the Verilog models with their specify delays in build/verilog. It reads the input edge from [models] waveform in signoff/oltap.toml, which `oltap waveform` prints from the cell's own output edge. The method and the figures are in doc/characterisation.md, written by `oltap chardoc` after `oltap ringstudy` and a sign-off run.

`oltap block` (run by `make` after the characterisation) places and routes the block olt_osf5 (block/olt_osf5: eight five-tap median channels of olt_dff_1 and olt_tg3of5_1, each data input held by olt_dly2_1, and channel 0's output delayed by olt_pdly4_1) with OpenROAD-flow-scripts on its ihp-sg13g2 platform, writing under build/block. It then counts the block's cells, runs OpenSTA at both corners and the tap check (`oltap taps`, the largest distance from a transistor's active area to a well or substrate tie), and writes build/block/olt_osf5.json. A missing view, an unset FLOW_HOME or a failed flow stage stops it with the file or the stage named. doc/block.md is written from its record by `oltap blockdoc` after a sign-off run.

`oltap size` (outside `make`) fits the kit's devices, computes the bounds of the width ratio from section II.B of the paper, searches the ratio and the sense inverter of every threshold gate of the cell table at both corners and writes doc/sizing.md. The cell table takes its sizes, and a gate that is sized but not drawn yet has `drawn = false`. `oltap ffsize` (outside `make`) chooses the flip-flop's widths from transient runs of its schematic at both corners, for the least sum of clock-to-Q and setup time against the kit's sg13g2_dfrbpq_1, and writes doc/flipflop.md. `oltap ffdoc` (outside `make`) writes the same page from the sizing record and adds the comparison of olt_dff_1's Liberty with the kit's sg13g2_dfrbpq_1 by OpenSTA, with an ngspice run of the kit's netlist as a check of the kit's figures. It needs olt_dff_1 in the Liberty under build/lib, and `oltap ffsize` leaves the comparison out until it is there. `oltap dlysize` (outside `make`) chooses the delay unit's stacks from transient runs of its schematic at both corners, for the delay per unit area of olt_dly2_1 against the kit's delay gates with rise and fall within 20 % of each other, and writes doc/delay.md. `oltap dlydoc` (outside `make`) writes the same page with the comparison of olt_dly2_1 and each select code of olt_pdly4_1 against the kit's delay gates and their four-gate and sg13g2_mux4_1 equivalent, by OpenSTA on the Liberty under build/lib, with an ngspice run of the kit's netlist of sg13g2_dlygate4sd3_1 as a check of the kit's figures. `oltap gapbench` writes the gap bench of each drawn threshold gate, benches/gap_NAME.sp, which signoff runs on the extracted netlist.

## Sign-off

`signoff run signoff/oltap.toml` judges the library against the locked specification, signoff/oltap.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of what is not met yet, with a reason for each row, and `make check` accepts it. SIGNOFF FAIL fails `make check`. Besides the gap benches, signoff runs the bench dff_history (benches/dff_history.py) at each corner: it finds olt_dff_1's setup and hold times for both D edges after a running 1.5 ns clock and after 200 ns of CLK high, and compares them with the Liberty by the rule of 5 % or 2 ps.

## Cells

| Cell | Function | Size (um) |
|---|---|---|
| olt_tg3of5_1 | Y = 1 when at least 3 of A to E are 1 | 3.84 by 3.78 |
| olt_dff_1 | Q takes D at the rising edge of CLK | 8.16 by 3.78 |
| olt_dly2_1 | X = A after two delay units | 5.28 by 3.78 |
| olt_pdly4_1 | X = A after S + 1 delay units, S = 2 S1 + S0 | 22.56 by 3.78 |
| olt_tap | N+ tie under VDD in the NWell, P+ tie under VSS | 0.96 by 3.78 |
| olt_fill | rails, NWell and implant continuity | 0.48 by 3.78 |

The threshold gate, the flip-flop and the delay cells are tapless, so a row needs an olt_tap (or a kit tap) at most 20 um from every cell. The flip-flop joins the NMOS and PMOS drains of its inner nets with Metal2 inside the cell, which its LEF gives as obstruction. Its slice, the flip-flop beside an olt_tap, is 19 sites wide, and that is the bit pitch of the row template (oltap/template.toml, checked by `oltap draw` against the drawn widths). `oltap characterise` gives the flip-flop its clock-to-Q, setup, hold and pulse width tables, its clock and output energy and its leakage in each state of CLK, D and Q, and a Verilog model that takes D at the rising edge of CLK. The Liberty's header says how each was measured.

A delay unit is an inverter of an NMOS and a PMOS stack followed by a plain inverter, so it does not invert. olt_dly2_1 is two units and the library's hold-fix cell. olt_pdly4_1 is four units with a two-level multiplexer of transmission gates on the unit boundaries, and its Liberty has one arc from A to X for each select code, with when and sdf_cond. S0 and S1 set a configuration and must be held steady while A moves, because a change of select while A moves can glitch X. olt_pdly4_1 runs its taps, multiplexer nodes and select phases on Metal2 inside the cell, which its LEF gives as obstruction. doc/delay.md gives the design and the comparison with the kit's delay gates.

## Layout of the repository

| Path | Holds |
|---|---|
| cells.toml | the cell table: each cell's function and structure |
| oltap/ | the generator: kit reader, row template, device primitives, layout, schematic, LEF and Verilog writers, DC report, and under oltap/characterise the characteriser |
| cdl, lef, verilog, lib | committed views: CDL and LEF from `oltap draw`, Verilog and Liberty from `oltap characterise`; `make views` copies freshly built views over them |
| block/ | the block olt_osf5: Verilog, SDC, the flow's configuration and its track, tap, dont_touch, timing and statistics scripts |
| benches/ | SPICE decks and the Python bench dff_history of the specification rows, and under benches/studies the decks and runners of studies of parts not built yet |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the plan, the design review and the reports |
| tests/ | pytest tests, with tests/cases for inputs written here and tests/fixtures for files from elsewhere |

GDS, extraction output and logs are written to build/ and never committed.
