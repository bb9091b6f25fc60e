# etchmux-compare specification

This file is the project's specification. The flow and the tests read the tables below through
`flow/spec.tcl` (`spec::table NAME`, `spec::limit NAME`); no limit is repeated in a script. Each table
starts after a line `<!-- table: NAME -->`. A value is a number in the unit its row names.

Scope: a measured comparison of 2:1 multiplexer and tri-state driver topologies for the kit ihp-sg13g2,
for the scan-input mux and the hold stage of enhanced-scan flip-flops ("Low-Overhead Design of
Soft-Error-Tolerant Scan Flip-Flops with Enhanced-Scan Capability", section III and its Fig. 4: the output
drivers I1/I2 of the flip-flop become a hold latch L3 through transmission gates T3/T4 switched by TC).

## Corners

Each corner pairs a model section of the kit's `cornerMOSlv.lib`, a supply, a temperature, the kit's
Liberty of the same conditions and the RC set used for the routed block.

<!-- table: corners -->
| corner | model_section | supply_v | temp_c | kit_liberty | rc_set |
|---|---|---|---|---|---|
| typ | mos_tt | 1.20 | 25 | sg13g2_stdcell_typ_1p20V_25C.lib | setRC.tcl; rcx_patterns.rules model 0 |
| slow | mos_ss | 1.08 | 125 | sg13g2_stdcell_slow_1p08V_125C.lib | setRC.tcl; rcx_patterns.rules model 0 |

## Row geometry (abutment with sg13g2_stdcell)

<!-- table: row -->
| key | value | unit | meaning |
|---|---|---|---|
| site_width | 0.48 | um | CoreSite width; every cell width is a multiple of it |
| row_height | 3.78 | um | CoreSite height; every cell is this tall |
| rail_width | 0.44 | um | Metal1 VSS and VDD rails, full cell width, centred on y = 0 and y = row_height |
| nwell_bottom | 1.75 | um | NWell from this y to row_height + 0.39, x from -0.24 to width + 0.24 |
| psd_overhang | 0.07 | um | pSD extends this far past the cell edges, as in the kit's cells |
| psd_pmos_bottom | 1.76 | um | pSD over the PMOS half from this y ... |
| psd_pmos_top | 3.60 | um | ... to this y (the n+ tap above stays out of pSD) |
| psd_tap_half | 0.18 | um | pSD over the p+ tap from -this to +this y |
| tap_height | 0.30 | um | p+ and n+ tap Activ strips centred on the rails |
| tap_contact_pitch | 0.48 | um | one tap contact per site, at x = 0.16 + 0.48 k |
| gate_length | 0.13 | um | every device: sg13_lv_nmos / sg13_lv_pmos at L = 0.13 um |

## Pins and port order

The subcircuit line, the LEF, the Liberty and the Verilog model list the pins in this order (the order of
the kit's mux2, and of its einvn for the tri-state inverters). `function` is `OUT = EXPR` in Verilog
operators, the value the output takes while the cell drives it. `three_state` is the input that, at 1,
turns the output off (high impedance; the Liberty's `three_state` attribute on the output), or `-` for an
output that always drives. The tri-state inverters take the kit's einvn pins and enable sense (A, TE_B
active low, Z), so every state compares one for one with `sg13g2_einvn_2`.

<!-- table: pins -->
| cell | ports | function | three_state |
|---|---|---|---|
| etchmux_mux2tg_1 | X A0 A1 S VDD VSS | X = S ? A1 : A0 | - |
| etchmux_mux2ci_1 | X A0 A1 S VDD VSS | X = S ? A1 : A0 | - |
| etchmux_mux2aoi_1 | X A0 A1 S VDD VSS | X = S ? A1 : A0 | - |
| etchmux_einv_1 | Z A TE_B VDD VSS | Z = !A | TE_B |
| etchmux_einv_2 | Z A TE_B VDD VSS | Z = !A | TE_B |

## Kit cells set beside the project's

The kit's cells that the same benches measure, each beside the project cells it is compared with. They are
extracted from the kit's GDS by the same Magic steps as the project's cells (flow/pex.tcl). The column
`beside` names one or more cells of the pins table, separated by spaces; all the cells of one row have the
same ports, in the same order, the same function, the same `three_state` and the same drive (the number
their names end in). The kit cell takes their ports and `three_state`, and their function when its
column `function` says `same`; otherwise that column gives the kit cell's own function (`OUT = EXPR`, as
in the pins table): sg13g2_ebufn_2, a tri-state buffer, stands beside the tri-state inverter. A kit cell
has one row: it is characterized and re-simulated once per corner, however many cells it is set beside.

<!-- table: kit_cells -->
| kit_cell | beside | function | status |
|---|---|---|---|
| sg13g2_mux2_1 | etchmux_mux2tg_1 etchmux_mux2ci_1 etchmux_mux2aoi_1 | same | built |
| sg13g2_mux2_2 | etchmux_mux2tg_2 | same | not built |
| sg13g2_ebufn_2 | etchmux_einv_2 | Z = A | built |
| sg13g2_einvn_2 | etchmux_einv_2 | same | built |

## Liberty conventions

As in the kit's own Liberty files.

<!-- table: liberty -->
| key | value |
|---|---|
| time_unit | 1ns |
| capacitive_load_unit | 1 pf |
| leakage_power_unit | 1pW |
| voltage_unit | 1V |
| current_unit | 1uA |
| delay_threshold_pct | 50 |
| slew_lower_pct | 20 |
| slew_upper_pct | 80 |
| slew_derate_from_library | 1 |
| index_1_slew_ns | 0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074 |
| index_2_load_pf_x1 | 0.001 0.0234 0.039 0.0648 0.108 0.18 0.3 |
| index_2_load_pf_x2 | 0.002 0.0468 0.078 0.1296 0.216 0.36 0.6 |
| default_max_transition_ns | 2.5074 |
| max_capacitance_pf_x1 | 0.3 |
| max_capacitance_pf_x2 | 0.6 |
| leakage | one leakage_power group per input state with a `when`; cell_leakage_power = their mean |
| leakage_three_state | a three-state cell's states name the output as well, in the kit's form (`!A&!TE_B&Z`): each enabled state of the inputs once, with the value the cell drives; each disabled state twice, the output held at 0 and at 1 by the bus (six states for the tri-state inverter); the bus's source counts in the power like every other source |
| three_state_pin | the output pin carries `three_state : "<the spec's three_state input>"` and its `function` |
| three_state_arcs | from every input but the enable, the combinational groups of the enabled states only; from the enable, one `three_state_enable` group (cell_rise Z->1, rise_transition, cell_fall Z->0, fall_transition) and one `three_state_disable` group (cell_rise 0->Z, cell_fall 1->Z; no transition tables), each with its timing_sense (for an enable active low: enable negative_unate, disable positive_unate) and no `when`; each table is the greatest over the states of the other inputs that give its edge. OpenSTA 3.1.0 warns (1210, missing rise_transition / fall_transition) at the first line of every such disable group; the char gate (flow/liberty.tcl, which counts them in its pass line) and the block's STA (flow/sta.tcl, which lists each in build/reports/block/timing.md) take that warning at that line and nowhere else; tests/test_block.tcl's own single-corner OpenSTA runs take it at the same lines and nowhere else, and list nothing |

## Three-state timing

How the characterizer (flow/charlib.tcl) and the independent re-simulation (flow/resim.tcl) measure a
three-state cell's enable and disable arcs; each realises them with benches of its own.

- Enable (Z->1, Z->0): the output carries only the table's load capacitance and starts at the rail
  opposite the one it goes to, floating; the enable pin's edge turns the cell on. The delay runs from the
  enable pin's delay_threshold_pct point to the output's, the transition between slew_lower_pct and
  slew_upper_pct of the supply, as for a combinational arc.
- Disable (0->Z, 1->Z): a floating output has no voltage of its own to watch, so the cell counts as off
  when it stops driving the bus: an ideal source holds the output at the rail opposite the one the cell
  drives (the bus taken over by another driver), and the disable time runs from the enable pin's
  delay_threshold_pct point until that source's current has fallen to `release_frac` of its value just
  before the edge. The output is held, so the load does not enter: every index_2 column of a disable
  table holds the same figure.

<!-- table: three_state -->
| key | value | unit | meaning |
|---|---|---|---|
| release_frac | 0.1 | of the current before the edge | the disable time ends when the current of the source holding the output at the opposite rail has fallen to this fraction of its value just before the enable pin's edge |
| function_pull_kohm | 100 | kohm | the function gate's resistor from the output to a rail, to each rail in turn: enabled, the output follows the function against it; disabled, the output follows it |

## Limits

Every limit a gate judges by. A gate passes only on a value inside its limit; a missing or unparsed value
fails.

<!-- table: limits -->
| name | value | unit | gate | meaning |
|---|---|---|---|---|
| ci_wall_time_max_min | 60 | min | ci | wall time of the whole CI, `.ci/run` with its set-up: `.ci/run` judges its own run against it (it stops `make test` when the whole CI would pass it and fails a run that took longer), and the README gives the measured runs against it; the unmet list's row ci.wall_time judges other figures: the wall time of this build's `make test` (build/wall_time.txt, `make setup` included, the set-up of `.ci/run` not) and every run recorded in the `ci_runs` table |
| drc_errors_max | 0 | count | drc | errors the kit's run_drc.py (--no_density) may report on a cell, the abutment array or the block |
| cell_height | 3.78 | um | layout | prBoundary height of every cell |
| cell_width_multiple | 0.48 | um | layout | prBoundary width is an integer multiple of this |
| pex_net_cap_rel | 0.01 | ratio | pex | each net's capacitance in the extracted netlist vs Magic's .ext total for it (to substrate plus every coupling capacitor): relative limit |
| pex_net_cap_abs_af | 2 | aF | pex | the same, absolute limit (either limit passes): ext2spice writes a capacitor under 1 aF as 0 |
| function_low_max_frac | 0.2 | of supply | function | an output counts as 0 at or below this fraction of the supply |
| function_high_min_frac | 0.8 | of supply | function | an output counts as 1 at or above this fraction of the supply |
| function_three_state_current_max_na | 10 | nA | function | the current through a disabled three-state output, pulled to either rail by the function gate's resistor (three_state table, function_pull_kohm), in every disabled state at every corner: magnitude |
| char_input_slew_rel | 0.001 | ratio | char | each simulated input edge's slew (from slew_lower_pct to slew_upper_pct of the supply) vs the index_1 slew it was scaled to: relative limit |
| char_settled_frac | 0.02 | of supply | char | each delay run's output, at the next input edge and at the end of the run, is within this fraction of the supply from the rail it went to (else the settling window was too short); a three-state enable run's floating output, when the enable pin's edge starts, is within this fraction of the supply from the rail it starts at |
| liberty_regen_rel | 0.01 | ratio | views | committed Liberty figure vs regenerated: relative limit |
| liberty_regen_abs_ns | 0.0005 | ns | views | committed Liberty time vs regenerated: absolute limit (either limit passes) |
| resim_rel | 0.05 | ratio | views | independent re-simulation of one arc vs the Liberty table: relative limit |
| resim_abs_ns | 0.002 | ns | views | independent re-simulation of one arc: absolute limit (the larger of the two applies) |
| resim_capacitance_rel | 0.03 | ratio | views | independent re-simulation (linear ramp, flow/resim.tcl) vs every Liberty capacitance figure: capacitance, rise/fall_capacitance, their ranges' least and greatest |
| resim_leakage_rel | 0.002 | ratio | views | independent re-simulation (every pin on its own source) vs every Liberty leakage figure: each `when` state and cell_leakage_power |
| resim_level_low_max_frac | 0.2 | of supply | views, kitcompare | independent re-simulation of an arc: the output counts as settled low at or below this fraction of the supply, before the input's first edge and before its second; the simulated timing_sense is read from these levels |
| resim_level_high_min_frac | 0.8 | of supply | views, kitcompare | the same, settled high at or above this fraction of the supply |
| resim_settled_frac | 0.002 | of supply | views, kitcompare | independent re-simulation of an arc: the output, before each input edge, within this fraction of the supply from a rail (else the time between the edges was too short for the load, and the second edge would start part-way) |
| kit_equal_cells_max | 0 | count | uniqueness | kit cells whose Activ, GatPoly and Metal1 XOR with a project cell is empty |
| block_setup_slack_min_typ | 0 | ns | block | worst setup slack of the routed block at corner typ (OpenSTA, extracted parasitics) |
| block_setup_slack_min_slow | 0 | ns | block | worst setup slack of the routed block at corner slow |
| block_hold_slack_min_typ | 0 | ns | block | worst hold slack of the routed block at corner typ |
| block_hold_slack_min_slow | 0 | ns | block | worst hold slack of the routed block at corner slow |
| block_unannotated_nets_max | 0 | count | block | nets of the routed block that OpenSTA finds without parasitics in the SPEF |
| block_pin_access_failures_max | 0 | count | block | pins of a project cell without an access point in the routed block: the detailed router's pin access (OpenROAD's "No access point for INSTANCE/PIN (MASTER)" lines in ORFS's routing log), counted per cell of the pins table |
| block_port_access_failures_max | 0 | count | block | ports of the routed block without an access point in the detailed router's pin access (OpenROAD's "No access point for PIN/PORT" lines, DRT-0074, in ORFS's routing log): a port the router cannot reach is a routing failure, even when the router completes |
| block_cell_instances_min | 8 | count | block | instances of each cell of the pins table in the routed block (the scan chains have 8 stages per mux topology; the test bus has 8 bits, each driven by one tri-state inverter of each drive) |
| block_bus_free_variables_max | 16 | count | block | free variables (ports, flop outputs, outputs of cells without a Liberty function) that the enables of one net with several drivers may depend on: the bus check tries all 2^N states of them; a net past it fails as undecided. A bound on the check's run time, not on the design (each bit of the test bus depends on 2) |

## Block constraints

The scan-chain block's SDC is written from this table (`flow/sdc.tcl`); ORFS and the sign-off OpenSTA
run read the same file. Input and output delays apply to every data, scan, test-control and reset port,
as both the max and the min delay. The derates scale cell and net delays (`set_timing_derate`).

<!-- table: sdc -->
| key | value | unit | meaning |
|---|---|---|---|
| clock_name | core_clk | name | the one clock of the block |
| clock_port | clk | name | the block's clock input |
| clock_period | 4.0 | ns | clock period |
| input_delay | 0.8 | ns | external delay before every non-clock input, relative to the clock |
| output_delay | 0.8 | ns | external delay after every output, relative to the clock |
| input_transition | 0.1 | ns | transition time at every input (clock included) |
| output_load | 0.005 | pF | load on every output |
| derate_early | 0.95 | ratio | early (min) paths: cell and net delays times this |
| derate_late | 1.05 | ratio | late (max) paths: cell and net delays times this |

## Inventory

Every row of the project's scope. `status` is `built` once the row's gate runs in CI. The list of unmet
items (`make unmet`, `flow/unmet.tcl`) prints, each in a section of its own: every row that is not `built`,
with its reason; every `built` row whose gates did not pass in the current build (`build/results/GATE.pass`
missing); the `built` rows gated by the test run (gate `tests`) as "not run in this build (make test runs
it)" when the build ran no tests (`make` does not run them); the listed misses of the test run; and every
row of kind `ci`, met or not, with its figures. Gates `tests`, `tests_each_cell`, `tests_each_mux`,
`tests_each_three_state`, `ci_wall_time` and `tests_layout` are rules of the unmet list itself (its header
says how each is judged): `tests_each_cell` asks, beside a passing test run, a fault test of the row on
every cell of the pins table; `tests_each_mux` on every 2:1 mux of it (a function of the form `OUT = P ? Q : R`);
`tests_each_three_state` on every cell of it with a `three_state` input; every other gate is a step's
result.

<!-- table: inventory -->
| id | kind | item | release | status | gates | reason |
|---|---|---|---|---|---|---|
| cell.mux2tg_1 | cell | etchmux_mux2tg_1: transmission-gate 2:1 mux, drive 1 | first | built | netlist layout lefcheck drc lvs pex function char views uniqueness | |
| cell.mux2tg_2 | cell | etchmux_mux2tg_2: transmission-gate 2:1 mux, drive 2 | first | not built | | not drawn yet: the sign-off chain was built on drive 1 first; drive 2 follows with the other cells |
| cell.mux2ci_1 | cell | etchmux_mux2ci_1: clocked-inverter 2:1 mux, drive 1 | first | built | netlist layout lefcheck drc lvs pex function char views uniqueness | |
| cell.mux2ci_2 | cell | etchmux_mux2ci_2: clocked-inverter 2:1 mux, drive 2 | first | not built | | not drawn yet: the three drive-1 muxes and the two tri-state inverters went through the sign-off chain first; drive 2 follows |
| cell.mux2aoi_1 | cell | etchmux_mux2aoi_1: AOI-style static 2:1 mux, drive 1 | first | built | netlist layout lefcheck drc lvs pex function char views uniqueness | |
| cell.mux2aoi_2 | cell | etchmux_mux2aoi_2: AOI-style static 2:1 mux, drive 2 | first | not built | | not drawn yet: the three drive-1 muxes and the two tri-state inverters went through the sign-off chain first; drive 2 follows |
| cell.einv_1 | cell | etchmux_einv_1: tri-state inverter, drive 1 | first | built | netlist layout lefcheck drc lvs pex function char views uniqueness | |
| cell.einv_2 | cell | etchmux_einv_2: tri-state inverter, drive 2 | first | built | netlist layout lefcheck drc lvs pex function char views uniqueness | |
| cell.holdlat_1 | cell | etchmux_holdlat_1: driver-as-hold-latch stage (TC-controlled I1/I2 loop), drive 1, with Liberty latch arcs | first | not built | | not drawn yet; comes after the central cells and the block pass |
| cell.holdlat_2 | cell | etchmux_holdlat_2: driver-as-hold-latch stage, drive 2, with Liberty latch arcs | first | not built | | not drawn yet; comes after the central cells and the block pass |
| next.mux4_1 | cell | a 4:1 mux | next | not built | | next release |
| next.drive4 | cell | drive 4 of each cell | next | not built | | next release |
| view.sch | view | xschem schematic and symbol of every cell, its netlist the LVS reference | first | not built | | built for the three drive-1 muxes and the two tri-state inverters (etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, etchmux_einv_1, etchmux_einv_2); the muxes at drive 2 and the hold-latch stages are not drawn yet |
| view.layout | view | Magic Tcl layout of every cell, rebuilt from source on every run | first | not built | | built for the three drive-1 muxes and the two tri-state inverters (etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, etchmux_einv_1, etchmux_einv_2); the muxes at drive 2 and the hold-latch stages are not drawn yet |
| view.lef | view | LEF of every cell, committed equal to the regenerated one | first | not built | | built for the three drive-1 muxes and the two tri-state inverters (etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, etchmux_einv_1, etchmux_einv_2); the muxes at drive 2 and the hold-latch stages are not drawn yet |
| view.liberty | view | Liberty at typ and slow of every cell | first | not built | | built for the three drive-1 muxes and the two tri-state inverters (etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, etchmux_einv_1, etchmux_einv_2); the muxes at drive 2 and the hold-latch stages are not drawn yet |
| view.verilog | view | Verilog model of every cell, specify delays from the Liberty | first | not built | | built for the three drive-1 muxes and the two tri-state inverters (etchmux_mux2tg_1, etchmux_mux2ci_1, etchmux_mux2aoi_1, etchmux_einv_1, etchmux_einv_2); the muxes at drive 2 and the hold-latch stages are not drawn yet |
| corner.typ | corner | typical: mos_tt, 1.20 V, 25 C | first | built | char | |
| corner.slow | corner | slow: mos_ss, 1.08 V, 125 C | first | built | char | |
| kit.mux2_1 | kit | same benches on sg13g2_mux2_1, side by side | first | built | kitcompare | |
| kit.mux2_2 | kit | same benches on sg13g2_mux2_2, side by side | first | not built | | comes with etchmux_mux2tg_2 |
| kit.ebufn_2 | kit | same benches on sg13g2_ebufn_2, side by side with the tri-state inverter | first | built | kitcompare | |
| kit.einvn_2 | kit | same benches on sg13g2_einvn_2, beside the tri-state inverter | first | built | kitcompare | |
| study.ranking | study | leakage rankings printed as measured, no target winner | first | built | kitcompare | |
| study.written | study | short written comparison that ends the study | first | not built | | needs every first-release cell |
| block.scan | block | scan chain routed by ORFS, timed by OpenSTA, merged GDS clean in the kit's DRC and LVS | first | built | block | |
| block.every_cell | block | the block uses every cell of the library | first | built | block | |
| block.bus_glitch | block | the test bus's two enable lines never low together while obs_sel and sel_q change nearly at once (the decode's gates seeing them change in opposite orders): the margin between obs_sel's input delay and sel_q's clock-to-output delay judged | first | not built | | judged by no check: the bus check tries states, not the instants while signals change, and OpenSTA does not check contention; a check would time the earliest and latest arrivals at off_1 and off_2 and require that each line's enabling edge comes after the other's disabling edge |
| patch.mux_data_swap | patch | the data inputs of a mux swapped | first | built | tests_each_mux | |
| patch.tristate_enable | patch | the enable sense of a tri-state inverted | first | built | tests_each_three_state | |
| patch.leak_least | patch | worst-state leakage reported as the least | first | built | tests | |
| damage.spacing | damage | a spacing cut below the rule | first | built | tests_each_cell | |
| damage.contact | damage | the only contact of a node removed | first | built | tests_each_cell | |
| damage.swap_inputs | damage | two inputs of an asymmetric cell swapped, or an inner node cut | first | built | tests_each_cell | |
| damage.lef_pin | damage | a LEF pin moved off its shape | first | built | tests_each_cell | |
| damage.liberty_delay | damage | a Liberty delay halved | first | built | tests_each_cell | |
| damage.device_size | damage | one device's W or L just past the LVS setup's tolerance (LVS alone fails it) | first | built | tests_each_cell | |
| damage.port_swap | damage | two ports swapped in the subcircuit line (LVS alone fails it) | first | built | tests_each_cell | |
| ci.order | ci | CI order: the central cells and the routed block first, then the sequential cells with their Liberty arcs, then more cells, each only after the earlier ones pass | first | not built | | built: one tier, every step on every cell of the pins table, then the block, all in one `make test`; every cell drawn today is a central cell. Not built: the later tiers and the rule that each starts only after the earlier ones pass (no sequential cell is drawn) |
| ci.wall_time | ci | CI ends within the limit ci_wall_time_max_min: the wall time of this build's `make test`, and every run of the `ci_runs` table (2 cores under `taskset -c 0,1` when measured) | first | built | ci_wall_time | |
| ci.tests_layout | ci | test inputs the project writes in `tests/cases/`; files taken from elsewhere (output captured from a tool run) in `tests/fixtures/`, each listed with its origin in `tests/fixtures/README.md` | first | built | tests_layout | |

Runs of CI (`.ci/run`) or of `make test` whose wall time was measured and written down, each with the command
and the commit that made it; `wall_s` is the whole run's wall time in seconds. The unmet list judges each
against the limit ci_wall_time_max_min, beside this build's own figure.

<!-- table: ci_runs -->
| run | cores | command | commit | wall_s | note |
|---|---|---|---|---|---|
| this-machine | 6 | HOME=$(mktemp -d) CI=true taskset -c 2-7 /usr/bin/time -v bash .ci/run (fresh clone) | 3bc46af | 904 | five cells (three muxes, the tri-state inverters at drives 1 and 2), three kit cells, the block with its test bus; whole CI as .ci/run printed it (make test's own figure 903 s, of which the tests 228 s; JOBS 6), run beside the 2-core run on the other two cores; every gate passed, 893 passed, 0 failed |
| ci-2-cores | 2 | HOME=$(mktemp -d) CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run (fresh clone) | 3bc46af | 1845 | the same commit on cores 0-1 (make test's own figure 1844 s, of which the tests 582 s; JOBS 2 from the 2 cores), beside the 6-core run and then a make on cores 2-7; every gate passed, 893 passed, 0 failed |
