# Scan-chain block

`scan_chain.v` holds three structural scan chains, one per scan-input mux topology of the project, each
of 8 of the kit's flip-flops with reset (sg13g2_dfrbpq_1) fed through that chain's mux (D = TC ? previous
Q : d): chain `tg` through `etchmux_mux2tg_1`, chain `ci` through `etchmux_mux2ci_1`, chain `aoi` through
`etchmux_mux2aoi_1`. Each chain has its own ports `si_k`, `d_k[7:0]`, `q_k[7:0]` and `so_k`; the three
share `tc`, `clk` and `rst_n`. `config.mk`
is its ORFS design configuration (platform ihp-sg13g2); its SDC is written from the specification's
table `sdc` by `flow/sdc.tcl`. `tclsh flow/block.tcl` (gate `block`) first checks the tables it reads
(`pins`, `corners`, `sdc`, `limits`: an empty or incomplete one fails the gate, naming it, before ORFS
starts), then runs ORFS as one make into `build/block/orfs/`, then the kit's KLayout DRC (density rules
off) and LVS (deep mode, against the routed block's CDL with the kit's and the project's subcircuits
appended) on copies of `6_final.gds`, then `flow/sta.tcl`: OpenSTA at each corner of the specification
with the kit's Liberty files under `$PDK_ROOT/ihp-sg13g2` and the project's, the SPEF that OpenRCX
extracted, judged by the limits `block_*` of the specification; its report is
`build/reports/block/timing.md`.

Between ORFS and the DRC the gate judges the routed block's cells, reported in
`build/reports/block/cells.md`, one row per cell master (the cells of the pins table first, then the
kit's, which are listed and not judged):
- `cells` (block.every_cell): the instances of each cell of the pins table in the routed netlist
  `6_final.v`, read statement by statement (a statement it cannot read fails); a cell without an instance,
  or with fewer than the limit block_cell_instances_min (8: each chain has 8 stages), fails, named.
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
