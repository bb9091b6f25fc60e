# How the flow is put together

`make` runs every step below in order for every cell of the specification's `pins` table, then routes and
times the block, prints the comparison and the list of unmet items. `make test` builds the same products
and runs `tests/run.tcl`. Everything generated goes under `build/` (never committed).

## Files

| path | what |
|---|---|
| `docs/spec.md` | the specification: every table the flow and the tests read (`flow/spec.tcl`) |
| `cells/<cell>/<cell>.sch`, `.sym` | xschem schematic and symbol (kit symbols sg13_lv_nmos / sg13_lv_pmos) |
| `cells/<cell>/<cell>.tcl` | Magic Tcl script that draws the layout from scratch with `flow/draw.tcl` |
| `flow/draw.tcl` | shared Magic drawing procedures: rails, taps, wells, device columns, contacts, pins |
| `flow/<step>.tcl` | one script per step (table below) |
| `bench/` | SPICE bench templates for ngspice |
| `block/` | the scan-chain block: Verilog, ORFS config; its SDC is written from the specification |
| `lib/` | committed views: `etchmux_stdcell.lef`, `etchmux_stdcell_typ_1p20V_25C.lib`, `etchmux_stdcell_slow_1p08V_125C.lib`, `etchmux_stdcell.v` |
| `tests/` | `run.tcl` (runner), `lib.tcl` (helpers), `test_*.tcl`, `patches/` (planted bugs, each a patch applied to a copy of the sources); the fixed list of damages and planted patches (the specification's damage.* and patch.* rows) runs on every cell of the pins table it applies to (the data swap on every 2:1 mux, the enable-sense swap on every three-state cell, every damage on every cell), one case per cell named with the row's id and the cell (test_drc.tcl, test_lvs_damage.tcl, test_lef.tcl, test_views.tcl, test_patches.tcl); `tests/cases/damage.py` makes the damaged layouts of any cell, or exits 1 with the reason it cannot. The runner runs the test files in parallel (JOBS), the longest first by the seconds of the last run (`build/tests/durations.txt`, else the committed `tests/durations.txt`; only the order depends on them) and puts each case's wall time on its log line; `drc_lib.tcl` holds what test_drc.tcl and test_drc_at_rule.tcl share; test_drc.tcl and test_lvs.tcl judge the product's own drc and lvs stage run of this build (`tl::stage_run`: a missing run, two verdicts or a run older than a cell's GDS or CDL fails, naming the make target); test_views.tcl runs ngspice through `tl::ngspice_memo`, which reuses the log of an earlier run of the same deck text and included netlist text and simulates anything changed |
| `tests/cases/` | test inputs the project writes itself (for example the unequal min/max inputs) |
| `tests/fixtures/` | files taken from elsewhere, such as output captured from a tool run; `tests/fixtures/README.md` lists each file with its origin (the unmet list's row ci.tests_layout checks the listing) |

## Build products (per cell C, folder `build/cells/C/`)

| file | made by | what |
|---|---|---|
| `C.cdl` | flow/netlist.tcl | xschem LVS netlist, M-prefixed devices, `.subckt C` in the spec's port order (KLayout LVS reference) |
| `C.spice` | flow/netlist.tcl | xschem netlist with X-prefixed devices (ngspice, netgen) |
| `C.gds`, `C.mag` | flow/layout.tcl | layout from the Magic script |
| `C.magic.lef` | flow/layout.tcl | Magic's own LEF (`lef write -nomaster`); SHAPE ABUTMENT on VDD and VSS comes from Magic (`port shape abutment` in flow/draw.tcl) |
| `C.lef` | flow/layout.tcl | the LEF in the form of the kit's stdcell LEF, written from `C.magic.lef`: `FOREIGN C 0 0`, `ANTENNAMODEL OXIDE1` before a gate area, the pin's layer on each antenna statement, the Via1 cuts of the GDS in the OBS beside the Metal2 (GDS layer from the kit's layer map `sg13g2.map`, layer order from its tech LEF; no product cell draws Metal2, so tests/test_layout.tcl runs this path on a stand-in, a copy of etchmux_mux2aoi_1's script with a Metal2 strap and two Via1 cuts added, and compares the OBS's Via1 rectangles with the cuts it placed), no `NOWIREEXTENSIONATPIN` (obsolete; ORFS warns ODB-0220) |
| `C.pex.spice` | flow/pex.tcl | Magic extraction, capacitance only (to substrate and coupling; Magic's resistance step counts coupling twice: Magic's issue tracker on GitHub, RTimothyEdwards/magic, "extresist converts coupling capacitance to substrate capacitance and can double-count preserved coupling caps"), `.subckt C` with ports in the spec's order, `X.. sg13_lv_nmos` devices; the kit's cells of the built rows of the spec's `kit_cells` table go to `build/kit/K/K.pex.spice` the same way |

## Steps, gates and results

Each step is `tclsh flow/<step>.tcl ?-cell C? ?options?`. It exits 0 on a pass and non-zero on a fail or
on any error (missing tool, missing input, unparsed report). A gate writes `build/results/<gate>.pass` or
`build/results/<gate>.fail` (one line: the reason) and its reports under `build/reports/<gate>/`.
A run that judges less than the specification names (`-cell`, or a step's other narrowing options) writes
its verdict under the scratch folder it was handed (`-scratch DIR` gives `DIR/results/`; `make STEP CELL=C`
hands `build/cell/C`), never under `build/results/`; without one it stops with exit 2 and writes no
result. A cell name that is not in the specification's `pins` table stops the run the same way, naming the
known cells. `make` and `make test` write the run's wall time to `build/wall_time.txt` and each stage's to
`build/times.txt`.

| step | script | gate |
|---|---|---|
| netlists of every cell of the spec's pins table, each `.subckt` with the ports the table names | flow/netlist.tcl | netlist |
| layout, LEF in the kit's form; prBoundary cell_height tall, a whole number of cell_width_multiple wide (the GDS read by flow/layout_gds.py) | flow/layout.tcl | layout |
| LEF pins on their shapes, SIZE, CLASS, SITE, SYMMETRY, every number on the kit's manufacturing grid (its tech LEF), and the forms of the kit's stdcell LEF read from it on each run: header statements, FOREIGN, SHAPE by USE, ANTENNAMODEL, LAYER on antenna statements; on every cut layer between two routing layers of the kit's tech LEF the OBS rectangles equal the GDS cuts, whatever the LEF lists (an OBS deleted fails), and a GDS routing layer above the lowest is listed in the OBS or a PORT | flow/lefcheck.tcl | lefcheck |
| DRC of each cell and of its abutment array (2 parts a cell), all in one GDS (flow/abut.py): the array's three rows share rails (the middle row as drawn, the rows above and below mirrored in y), and along each row the cell sits beside itself and its copy flipped in x, on both sides of each kit neighbour cell and of every other cell of the pins table (as drawn and flipped in x); an array that lacks one of these on either side fails before the DRC runs; the run prints its start, a line every 30 s and its end | flow/drc.tcl | drc |
| LVS (cell, positional wrapper, port order through portorder.tcl), every cell x the 3 parts; each deck run prints its start and end | flow/lvs.tcl | lvs |
| parasitic extraction of every cell and every built `kit_cells` row (either set empty fails); each net's capacitance equals Magic's .ext total | flow/pex.tcl | pex |
| function after extraction: every cell x every corner x every input state (2^inputs; the inputs are every port but VDD, VSS and the function's output, `spec::cell_function`); a three-state cell at DC operating points, its output pulled to VDD and, in another copy, to VSS by the `three_state` table's function_pull_kohm: enabled, the model's value against either resistor; disabled, the resistor's rail and a current through the output at or under function_three_state_current_max_na; every vector in `build/reports/function/function.md` | flow/function.tcl | function |
| characterization (procs in charlib.tcl, benches bench/char_*.sp) at the spec's delay and slew thresholds, every leakage state, input capacitance and arc of the spec's cells and functions at every corner (a three-state cell: six leakage states naming the output, the bus's source counted; combinational arcs of the enabled states; enable and disable arcs as the spec's section "Three-state timing" defines them, bench/char_enable.sp and bench/char_disable.sp; OpenSTA must show its four three-state arcs and its combinational ones, and its only warning allowed is OpenSTA's 1210, missing transition tables, at the first line of a three_state_disable group, which the spec's form leaves out; the pass line counts them) (each cell's results at each corner checked against the set its function names, `char::check_entries`; limits char_input_slew_rel, char_settled_frac; a line as each arc, leakage and capacitance run ends); Liberty per corner, each file as written judged by resim.tcl's check of the entries the specification names (`resim::judge_file`; a file that fails is removed) and read by OpenSTA; Verilog (a three-state cell as `notif0` or `bufif0`, its enable path with the six delays 01, 10, 0z, z1, 1z, z0 from the enable and disable groups) run by Icarus Verilog over every input state, its output compared state by state with the spec's functions, `z` while disabled. `-cell`, `-corner`, `-netlist` (char), `-netlist-any` (liberty), `-lib`, `-out` (verilog) narrow the check: results, views and verdict go under the scratch folder handed (`-scratch DIR`: `DIR/char`, `DIR/lib`, `DIR/results`), never `build/`; `-kit K` (run by kitcompare) writes `build/char/K` and no verdict | flow/char.tcl, flow/liberty.tcl, flow/verilog.tcl | char |
| kit comparison report `build/reports/comparison.md` (committed copy docs/comparison.md by `tclsh flow/kitcompare.tcl -update`): each built kit cell of the spec's `kit_cells` table beside every project cell its `beside` column names (one or more cells of the pins table, space-separated, all of the same ports, function and three_state: a cell the pins table lacks, an empty column, a kit cell with two built rows, or cells whose ports, function or three_state differ fail, as do, in resim.tcl, cells whose names give different drives), one section per kit cell and project cell; the kit cell's function is that of its `function` column (`same`: theirs; sg13g2_ebufn_2 is Z = A beside the tri-state inverter), and the report states each cell's function; each section gives the leakage per state (a three-state cell's six: the enabled states and the disabled states with the bus holding the output at 0 and at 1, each beside the kit cell's state of the same inputs), capacitances, delays and for a three-state cell the four enable and disable edges, the kit's own Liberty figure beside each simulated kit figure with the ratio (its tables read at the same load outside the cell: a three-state kit cell's index_2 carries its output pin's capacitance), and a line naming the states and timing tables the kit's Liberty leaves out; the report's method gives the delay threshold as the spec's delay_threshold_pct | flow/kitcompare.tcl | kitcompare |
| leakage ranking (study.ranking), a section of the same report: every project cell of the pins table and every built kit cell set beside one of them, in groups of one function (ports, function text and three_state input; a kit cell by its own function: sg13g2_ebufn_2 stands alone), ranked at each corner by the least state, the mean over the states and the greatest state, lowest first, as measured; ranked on the figures as printed (0.01 pW), equal figures sharing a rank (1, 1, 3); for each cell its area, leakage per state, the delays (cell_rise, cell_fall) from each input at three table points (its timing group without `when`; points given as positions, with each cell's indices listed, where the cells' indices differ, as between drives 1 and 2) and its input capacitances; a ranking that names fewer or other cells than the specification (pins table and built kit cells) fails | flow/kitcompare.tcl | kitcompare |
| kit cells' simulated figures as Liberty (`build/reports/kit/K_<corner>.lib`, the report prints them from it), written only from results of the extracted netlist that hold the entries the spec and the function name (`char::check_entries`); independent re-simulation of each by resim.tcl (`build/reports/kit/resim_K_<corner>.txt`): the entries the specification names for the cells it is beside, each once, then every figure; one characterization and one re-simulation run per built kit cell and corner, however many cells it is set beside; `char.tcl -kit` prints its progress as it runs; an empty pins, corners or kit_cells table, or no built kit row, fails; `-cell` (that cell and the kit cells beside it), `-corner` (that corner of the spec's corners table alone; another name stops the run) and `-spec` (passed on to char.tcl and resim.tcl) narrow the check, so the verdict and the report go under the scratch folder; `-update` with `-cell` or `-corner` stops before any run | flow/kitcompare.tcl | kitcompare |
| each Liberty (committed and regenerated, every corner) against the set of entries resim.tcl works out from the specification (every leakage state, cell_leakage_power, each input's capacitance figures, the function, every timing group of the kit's form with its sense, timing_type and four tables, the library's thresholds; each once, nothing else; a three-state cell: six leakage states naming the output, `three_state` on the output, combinational groups of the enabled states, one three_state_enable and one three_state_disable group from the three_state input, the disable group without transition tables and with one figure in every index_2 column); committed views vs regenerated; a three-state input's one Verilog specify path of six delays against its enable and disable groups; independent re-simulation of the committed Liberty by resim.tcl, with progress per deck (enable and disable arcs by bench/resim_three_state.sp, as the spec's section "Three-state timing" defines them; each arc's output settled before each input edge, limit resim_settled_frac); a problem names the file, committed or regenerated; an empty pins or corners table fails; `-cell`, `-netlist`, `-committed`, `-spec` (passed on to resim.tcl) narrow the check, so the verdict and reports go under the scratch folder | flow/views.tcl | views |
| XOR against every kit cell (every MACRO of the kit's LEF, as drawn and flipped) | flow/uniqueness.tcl | uniqueness |
| scan-chain block: the tables pins, corners, sdc, limits checked first; the Verilog flattened by Yosys (step `netlist`: ORFS takes it as SYNTH_NETLIST_FILES, since Yosys's `check -assert` refuses two drivers on one net; at least block_cell_instances_min instances of each cell, and the bus check) before ORFS; ORFS (each stage printed as it starts and ends; the project cells dont_touch through floorplan; the project-cell instances of the netlist ORFS read and of the routed netlist compared by name, cell by cell: one lost, one added or a name given twice fails, named); the instances of every cell of the pins table in the routed netlist (a cell without one fails, named: block.every_cell; so does one with fewer than block_cell_instances_min); each cell's pins without an access point in the detailed router's pin access (ORFS's routing log, limit block_pin_access_failures_max; read after a failed ORFS run too), and the block's ports without one (limit block_port_access_failures_max); both in `build/reports/block/cells.md`, a row per cell master (FAIL, pass, or "not judged" when a figure was not read); the bus check on the routed netlist (step `bus`: every net with more than one driver has only three-state drivers, and no state of the ports and flop outputs their enables come from turns two on, at most block_bus_free_variables_max free variables a net, a net past it failing as undecided; `build/reports/block/bus.md`); DRC, LVS (deep mode), STA (sta.tcl, which block.tcl runs) with the SPEF read once per corner (OpenSTA's one allowed warning is 1210, missing transition tables, at the first line of each three_state_disable group of the project's Liberty, as the specification's liberty table, row three_state_arcs, names), every three-state arc (enable Z->1, Z->0, disable 0->Z, 1->Z) of every three-state cell timed at every corner (`build/reports/block/timing.md`); block/README.md | flow/block.tcl | block |
| list of unmet items: rows not built, not met, not run in this build (make test runs it), listed misses, and the CI rows with their figures; a damage or planted-patch row gated by `tests_each_cell` is met only when every cell of the pins table has a passing fault test of it, one gated by `tests_each_mux` every 2:1 mux of it (function OUT = P ? Q : R), one gated by `tests_each_three_state` every cell of it with a three_state input (a rule with no such cell is not met) | flow/unmet.tcl | (prints) |

## Shared files the steps use

| file | what |
|---|---|
| `flow/spec.tcl` | reads the specification's tables (`spec::table`, `spec::limit`, `spec::value`, `spec::cells`, `spec::corners`, `spec::beside_cells` (the kit_cells table's beside column, checked), `spec::cell_row` and `spec::cell_function` (a project or kit cell's ports, function and three_state input), `spec::release_frac` (the three_state table's release_frac, checked, for the characterizer and the re-simulation alike); `spec::md_table` reads one Markdown table, also that of `tests/fixtures/README.md` for the unmet list) |
| `flow/gate.tcl` | step options, gate results, tool and file checks, stage timing (the Makefile's `stage` and `summary`), and the runner of the long tool runs, `gate::run_watched` (the block's ORFS, DRC, LVS and STA runs and the cell DRC and LVS decks): the output to a log, optional lines picked from it, start and end lines, and a line every 30 s of silence |
| `flow/draw.tcl` | the Magic drawing procedures of every cell script |
| `flow/signoff.tcl` | shared by the layout step and the DRC, LVS, LEF, port-order and uniqueness gates (kit paths, the kit's tech LEF layers and layer map, cell list, LEF statement reader and parser) |
| `flow/gdsio.py` | shared by the KLayout scripts: reading a cell out of a GDS, stopping with a message (`die`) |
| `flow/charlib.tcl` | the characterizer's procedures (benches `bench/char_*.sp`), the expected set of entries of a cell's results (`char::expected_entries`), the two stimulus checks (`char::check_input_slew`, `char::check_settled`) |
| `flow/resim.tcl` | the independent re-simulation run by the views and kitcompare gates: its own benches (`bench/resim_*.sp`) and code, none shared with the characterizer; the entries a Liberty must hold come from the specification's pins table (ports, function), corners and liberty tables, never from the file judged; `-entries-only` judges the entries alone (no gate passes it); its check of one file's entries (`resim::judge_file`) is also the views gate's and flow/liberty.tcl's, and `resim::run` runs it for the views and kitcompare gates |
