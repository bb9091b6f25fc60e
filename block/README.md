# Scan-chain block

`scan_chain.v` holds three structural scan chains, one per scan-input mux topology of the project, each
of 8 of the kit's flip-flops with reset (sg13g2_dfrbpq_1) fed through that chain's mux (D = TC ? previous
Q : d): chain `tg` through `etchmux_mux2tg_1`, chain `ci` through `etchmux_mux2ci_1`, chain `aoi` through
`etchmux_mux2aoi_1`. Each chain has its own ports `si_k`, `d_k[7:0]`, `q_k[7:0]` and `so_k`; the three
share `tc`, `clk` and `rst_n`.

It also holds an 8-bit test bus, the output `obs[7:0]`, built from the project's tri-state inverters: each
bit is one net with two drivers, an `etchmux_einv_1` (input `q_tg[i]`) and an `etchmux_einv_2` (input
`q_ci[i]`), so that `obs[i] = !q_tg[i]` while the select is 0 and `obs[i] = !q_ci[i]` while it is 1 (8
instances of each cell, the specification's limit block_cell_instances_min). The select `obs_sel` is
registered by one more kit flop (`sel_q`, reset to 0), and the two enable lines (TE_B, active low) are
decoded from `obs_sel` and `sel_q` by kit cells:

| line | kit cell | value | its driver is on when |
|---|---|---|---|
| `off_1` (TE_B of every etchmux_einv_1) | sg13g2_or2_1 | obs_sel \| sel_q | obs_sel = 0 and sel_q = 0 |
| `off_2` (TE_B of every etchmux_einv_2) | sg13g2_nand2_1 | !(obs_sel & sel_q) | obs_sel = 1 and sel_q = 1 |

No state of the two signals turns both drivers of a bit on. When `obs_sel` changes, the driver that was on
turns off at once and the other turns on at the next clock edge, when `sel_q` follows: for one clock cycle
no driver is on and the bus keeps its last value on its capacitance alone (the block places no bus holder
on `obs`; see below). Both enable lines could be low together only in a glitch, if `obs_sel` and `sel_q`
changed at nearly the same instant so that the two gates saw them change in opposite orders: `obs_sel`
changes the sdc table's input delay after a clock edge, `sel_q` the flop's clock-to-output delay after
one, and nothing in the flow checks the margin between the two. What is checked and what is not:
- the gate's bus check (below) tries every state of the logic behind each bus net's enables and fails
  when one state turns two drivers on; it judges states, not the instants while signals change;
- the SDC has no constraint of its own for the bus: `obs_sel` and `obs` take the sdc table's input and
  output delays like every other port, and OpenSTA times the paths `obs_sel` -> `sel_q`, and through the
  decode and each driver's TE_B -> Z arcs to `obs` (the four three-state arcs of each cell, shown in
  timing.md). OpenSTA does not check contention: two drivers that overlap while the gates switch are not
  seen by any check of the flow.

The block places no bus holder on `obs`. The kit has one, `sg13g2_sighold` (a weak latch on its one pin
SH), and the block does not use it: the kit's Liberty of the corner typ gives it a leakage of 138.903 pW
with SH = 1 and 184.238 pW with SH = 0, more than the cell_leakage_power of etchmux_einv_1 (94.3271 pW in
the project's Liberty of the corner typ under lib/ at commit 8b1a201), so a holder on each bit would add
more leakage than a driver of the library this block is for; the kit's Liberty marks it `dont_use` and
`dont_touch`, and the ihp-sg13g2 platform of ORFS lists it in DONT_USE_CELLS; its pin SH is `inout` with
no `three_state`, so the bus check (below) would take it as a driver that is always on. Each bit of `obs`
is an output port of the block and feeds no cell of the block (the routed netlist `6_final.v` connects it
to the two drivers' Z and the port alone; tests/test_block.tcl checks this on the main build's routed
netlist): a holder, where one is needed, belongs with the logic that reads the bus.

`config.mk` is its ORFS design configuration (platform ihp-sg13g2); its SDC is written from the
specification's table `sdc` by `flow/sdc.tcl`. Two tri-state drivers on one net fail the `check -assert`
of ORFS's own synthesis, so the gate flattens `scan_chain.v` itself with Yosys (the kit's cells read from
its Liberty, the project's as blackboxes with the ports of the pins table; `flatten`, `insbuf` with the
platform's sg13g2_buf_1 for the ports that share a net, Yosys's `check` without -assert) into
`build/block/etchmux_scan_chain.v`, which ORFS takes as SYNTH_NETLIST_FILES. Floorplan's dead-logic
removal deletes one of two drivers of a net; `floorplan_keep.tcl` (PRE_FLOORPLAN_TCL) marks every
instance of a project cell dont_touch before it, and `floorplan_release.tcl` (POST_FLOORPLAN_TCL) clears
the mark after it (left set, the power hookup skips those instances and LVS fails). CTS runs with
`-dont_use_dummy_load`: the dummy loads it adds to balance the tree have an open output that OpenSTA
counts as an unannotated driver.

`tclsh flow/block.tcl` (gate `block`) first checks the tables it reads (`pins`, `corners`, `sdc`,
`limits`: an empty or incomplete one fails the gate, naming it, before ORFS starts), then runs its steps
in order:
- `netlist`: the flattening above; then, on the flat netlist, the instances of every cell of the pins
  table (at least block_cell_instances_min of each, the cell named otherwise) and the bus check. Yosys's
  warnings fail the step, except "multiple conflicting drivers", whose count must equal the bus check's
  count of nets. A failed step stops the gate before ORFS.
- `orfs`: ORFS as one make into `build/block/orfs/`; the project-cell instances of the netlist ORFS read
  (`1_2_yosys.v`) and of the routed netlist (`6_final.v`) are compared by name, cell by cell: an instance
  the routed netlist lacks, one it holds that the netlist ORFS read does not, or a name it holds twice
  fails, named (a removed instance and an added one do not cancel).
- `cells`, `bus`, `pin_access` (below), then the kit's KLayout DRC (density rules off) and LVS (deep mode,
  against the routed block's CDL with the kit's and the project's subcircuits appended) on copies of
  `6_final.gds`, then `flow/sta.tcl`: OpenSTA at each corner of the specification with the kit's Liberty
  files under `$PDK_ROOT/ihp-sg13g2` and the project's, the SPEF that OpenRCX extracted, judged by the
  limits `block_*` of the specification; its report is `build/reports/block/timing.md`. For every corner,
  every cell of the pins table with a three_state input and each of its four arcs (enable Z->1 and Z->0,
  disable 0->Z and 1->Z), flow/sta.tcl reports the worst setup path through that edge of the enable pin
  and that edge of the output of the cell's instances (`report_checks -fall_through/-rise_through`); an
  arc without a path is not timed and fails. OpenSTA's output must hold no warning and no error but one:
  OpenSTA 3.1.0 warns "Warning 1210: LIB line N, missing rise_transition." (and fall_transition) at the
  first line of each three_state_disable group of the project's Liberty, which the specification's
  Liberty form writes without transition tables (liberty table, row three_state_arcs); flow/sta.tcl takes
  that warning at those lines of the project's Liberty files and nowhere else, and timing.md lists each
  one taken. `tests/test_block.tcl`'s own single-corner OpenSTA runs (below) take the same warning at the
  same lines.

The bus check (`bus`, and inside `netlist`; report `build/reports/block/bus.md`) reads every net with more
than one driver (a cell's output, or an input port) in the netlist. Every driver must be a three-state
output; each is on while its three_state expression (the kit's Liberty; the pins table for the project's
cells) is false. The expression's pins are followed back through every cell with a Liberty function (the
kit's gates, buffers and inverters the resizer adds) to free variables: ports, flop outputs, outputs of
cells without a function. Every state of those variables is tried (at most the specification's limit
block_bus_free_variables_max variables a net, a bound on the check's run time; a net past it fails as
undecided, and a specification without that limit fails the gate before ORFS), and a net fails when one
state turns two drivers on, naming the drivers and the state. A netlist without such a net fails (the test bus is missing), so does a cell whose pins neither the
kit's Liberty nor the pins table give. In the product each bit depends on two variables, `obs_sel` and
`sel_q` (through the input buffer ORFS adds on `obs_sel`): 4 states a bit, 2 of them undriven (the cycle
after the select changes). The planted patch `tests/patches/block-bus-contention.patch` turns the decode's
NAND into an AND, so that both drivers of every bit are on when `obs_sel = sel_q = 0`; the gate fails on
it before ORFS starts (tests/test_block.tcl).

Between ORFS and the DRC the gate judges the routed block's cells, reported in
`build/reports/block/cells.md`, one row per cell master (the cells of the pins table first, then the
kit's, which are listed and not judged):
- `cells` (block.every_cell): the instances of each cell of the pins table in the routed netlist
  `6_final.v`, read statement by statement (a statement it cannot read fails); a cell without an instance,
  or with fewer than the limit block_cell_instances_min (8: each chain has 8 stages, the test bus 8 bits
  with one driver of each tri-state inverter), fails, named. The kit's cells (the chains' flops, the bus
  decode, the buffers ORFS adds) are listed with their counts and not judged.
- `bus`: the bus check above on the routed netlist `6_final.v` (the resizer may have buffered the
  enable lines since the flat netlist).
- `pin_access`: each cell's pins without an access point in the detailed router's pin access, read from
  ORFS's routing log (`logs/.../5_2_route.log`): the section from `[INFO DRT-0165] Start pin access.` to
  `[INFO DRT-0166] Complete pin access.`, its progress lines, its totals (`#stdCellPinNoAp = N` and the
  others) and a line for each pin without an access point. OpenROAD 26Q2 prints such a pin as
  `[ERROR DRT-0073] No access point for INSTANCE/PIN (MASTER).` (a port of the block as `[ERROR DRT-0074]
  No access point for PIN/PORT.`), one line per instance, and then stops; ORFS runs the pin access first
  in its global routing (`5_1_grt.log`), so the run stops there. A cell past the limit
  block_pin_access_failures_max fails, named; so do ports of the block past the limit
  block_port_access_failures_max (0), named, even in a section the router completed: a port the router
  cannot reach is a routing failure; so does a log without the section, a line of the section the reader
  does not know, a section cut short, a pin access that stopped, or a total #stdCellPinNoAp that the
  per-pin lines do not account for (a total above 0 with no pin named, or a pin of a project or a kit
  cell named with a total of 0). After a failed ORFS run the gate still reads the last log that holds
  the section, so that the report names the cell; the cells step does not run then, so each cell's row
  gives its instances as "not read", and a cell whose pins are within the limit is "not judged", never
  passed. The report's result is FAIL on any failure, pass only when both steps judged, else "not
  judged".

While it runs, the gate prints each ORFS stage as it starts and ends (`block: ORFS: stage 5_2_route
started`), the DRC and LVS decks' steps, the start and end of ORFS, DRC, LVS and STA (`block: DRC: started
at 10:02:11`, `block: DRC: ended at 10:03:40 after 89 s, exit code 0`), and a line at least every 30 s when
a run prints nothing else (`block: DRC: still running, 60 s since the start, no news for 30.0 s`). The
runner is flow/gate.tcl's `gate::run_watched`, the same as the cell DRC and LVS gates use.

ORFS places, sizes and routes with its platform's copies of the kit's views (their Liberty is an older
revision than the kit's own); the sign-off STA reads the kit's own Liberty files. OpenRCX extracts one
SPEF with the platform's `rcx_patterns.rules` (it holds one model), so both corners have nominal wires.
OpenSTA reads that SPEF once per corner (`read_spef -corner C`), because it reduces each net's parasitics
with the pin capacitances of the Liberty the SPEF is read for: read once without `-corner`, the slow
corner was timed on nets reduced with the typ pins (worst slow setup slack 1.9022 ns instead of 1.9300
ns, slow hold 0.4724 ns instead of 0.4715 ns; typ the same, 2.4016 ns and 0.2975 ns). Measured on the
three-chain block routed by `JOBS=3 make` in a clone at commit 73dedc1: `tclsh flow/sta.tcl -results
build/block/orfs/results/ihp-sg13g2/etchmux_scan_chain/base -libs build/lib -sdc
build/block/etchmux_scan_chain.sdc -build SCRATCH`, run from a copy of the sources with the planted patch
`tests/patches/sta-single-spef.patch` applied, against the gate's own run on the same results. `tests/test_block.tcl` times each
corner alone with an OpenSTA script of its own and requires the same worst slacks.

LVS runs in deep mode. A flat run of the kit's deck on the routed block, tried once on the earlier block
of one chain (ports `d`, `q`, `si`, `so`), matched the devices and nets but reported "Netlists don't
match": flattening puts the cells' pin labels on the top nets, so each top port of the extracted netlist
carries a merged name (`X|q[7]`, `X|so`, `A|d[0]`, `A|clk`), and the deck's strict port check finds none
of the reference's port names. No two ports share a net: in the routed netlist each chain's `q_k[7]` and
`so_k` have buffers of their own.

`flow/sta.tcl -spec FILE` times the block against another specification; that narrows the check, so it
needs a scratch folder (`-scratch DIR` or a `-build` other than `build/`) and writes its reports there
only. `flow/block.tcl -spec FILE` is narrowed the same way.
