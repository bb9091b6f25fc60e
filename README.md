# etchmux-compare

An open standard-cell library and a measured study for the kit IHP SG13G2: 2:1 multiplexer and tri-state
driver topologies for the scan-input mux and the hold stage of enhanced-scan flip-flops. It follows
"Low-Overhead Design of Soft-Error-Tolerant Scan Flip-Flops with Enhanced-Scan Capability", section III
and its Fig. 4, where the flip-flop's output drivers I1/I2 become a hold latch L3 through transmission
gates T3/T4 switched by the test control TC. Those cells sit idle in standby, so leakage per input state
is measured beside delay and input capacitance, on the project's cells and on the kit's own mux2 and
enable-buffer cells, at a typical and a slow corner.

## Running it

Two commands on a fresh machine, in the repository:

| command | what it does |
|---|---|
| `make` | the main job: installs what is missing (`make setup`), rebuilds every cell from source and takes it through every step in sign-off order (netlist, layout, lefcheck, drc, lvs, pex, function, char, views, uniqueness, kitcompare, block), then prints the comparison report and the list of unmet items; does not run the tests; exits non-zero when a gate failed |
| `make test` | the same set-up and steps, then the tests (`tclsh tests/run.tcl`); keeps going after a failed gate, prints the unmet list and each stage's time, exits non-zero when any gate or the tests failed; the last line is `N passed, N failed` |

`make setup` (`.ci/setup`) installs the Debian packages that are missing after one `apt-get update`, and
the klayout Python module from PyPI when `PYTHON_EXE` lacks it, then checks every tool
(`tclsh flow/tools.tcl`). It stops with a message when a tool that is not a Debian package is missing
(Magic, OpenROAD/OpenSTA, the kit, ORFS). CI runs `bash .ci/run`, which installs `make` itself when it is
missing, then runs `make test` with a time guard: what is left of the specification's limit
ci_wall_time_max_min (60 minutes) after the set-up. A CI run that takes longer than the limit fails.

### Time and disk on this machine

Measured on this machine (8 cores, Debian 13), each in a fresh clone with an empty `HOME` (the CI runs
with `CI=true`), with the five cells (three muxes at drive 1, the tri-state inverters at drives 1 and 2),
the three kit cells beside them and the block with its test bus, at the commit each row names, with
`/usr/bin/time` and then `du -sh build`. The two CI runs ran at the same time, each pinned to its own
cores with `taskset` (cores 0-1 and cores 2-7); `make` ran on cores 2-7 after the first of them ended,
while the 2-core run was still going:

| command | commit | cores | wall time | `build/` afterwards |
|---|---|---|---|---|
| `make` (`taskset -c 2-7 make`) | 3bc46af | 6 (JOBS 6) | 790 s (13.2 min) | 36 MB |
| `bash .ci/run` (set-up, then `make test`; `taskset -c 2-7 bash .ci/run`) | 3bc46af | 6 (JOBS 6) | 904 s (15.1 min); `make test` 903 s, of which the tests 228 s | 337 MB |
| `taskset -c 0,1 bash .ci/run` | 3bc46af | 2 (JOBS 2) | 1845 s (30.8 min); `make test` 1844 s, of which the tests 582 s | 337 MB |

Every gate passed in all three runs and both CI runs ended `893 passed, 0 failed`. On 2 cores the
characterization took 475 s, the kit comparison 332 s and the block stage (ORFS, then the kit's DRC and
LVS of the routed block) 273 s; the tests' scratch copies make up most of the disk that `make test` adds.
With the three muxes alone, at 3a92697, the same CI took 780 s on 8 cores and 1447 s on 2 cores, each
with no other run on the machine. `make` and `make test` write their own wall time to
`build/wall_time.txt` (`make times` prints it); the unmet list's row ci.wall_time judges the figure of
`make test` against the limit ci_wall_time_max_min (60 minutes), together with every run recorded in the
specification's `ci_runs` table, where the two CI runs above stand with their command and commit.

### Other targets

| command | what it does |
|---|---|
| `make STEP` | one step on every cell of the specification: writes `build/results/GATE.pass` or `.fail` |
| `make STEP CELL=name` | one step on one cell: judges less than the specification names, so its verdict goes to `build/cell/name/results/GATE.pass` or `.fail`, never `build/results/` (`make char CELL=name` also writes its results and Liberty under `build/cell/name/`); a name that is not a cell of the specification's `pins` table is an error that names the known cells and touches no result |
| `make report` | prints the comparison report, `build/reports/comparison.md` (flow/kitcompare.tcl writes it; fails when it is missing) |
| `make times` | prints each stage's wall time of the last run (`build/times.txt`) and the whole run's (`build/wall_time.txt`: target, seconds, cores, jobs, commit, date) |
| `make unmet` | the list of unmet items (below) |
| `make update-views` | copies the regenerated LEF, Liberty and Verilog views to `lib/` and the comparison report to `docs/comparison.md` |
| `make clean` | removes `build/` |

The environment names where the tools' data lie: `PDK_ROOT` (the kit at `$PDK_ROOT/ihp-sg13g2`),
`FLOW_HOME` (OpenROAD-flow-scripts) and `PYTHON_EXE` (a Python with the klayout module). The Makefile
sets `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1`; `JOBS=N` sets the parallel work (default: the core count).

### Reading the output

- Each step prints `VERDICT: pass GATE ...` or `VERDICT: fail GATE reason`; at the end `make` and
  `make test` print every gate's result (`gate results (build/results):`) and each stage's time.
- The tests print one line per test, `KIND STATUS test_file: name -- reason`:
  - `gate  pass`: a check on the product (a cell, a view, the block, the flow's own scripts) held;
  - `gate  fail`: it did not: the test run fails, and so does `make test` and CI;
  - `fault pass`: a planted fault (a patch from `tests/patches/` applied to a copy of the sources, or a
    damaged copy of a product) was caught by the check it targets, as it must be;
  - `fault fail`: a planted fault was not caught: a listed miss. It stays in the suite, is counted in the
    failed total, is written to `build/tests/misses.txt` and printed on the unmet list, and does not fail
    CI by itself.
- The last line, `N passed, N failed`, counts gate and fault tests together.
- Long steps print progress as they go, so that no minute passes without a line: the DRC and LVS runs,
  and the block's ORFS, DRC, LVS and STA runs, their start, their end with its exit code and a line after
  every 30 s without one (`LABEL: started at ...`, `LABEL: still running, ...`, `LABEL: ended at ... after
  N s, exit code C`; one runner, flow/gate.tcl's `gate::run_watched`); the characterization a line as each
  arc, leakage and capacitance run ends; the re-simulation a line per ngspice deck; the block each ORFS
  stage as it starts and ends; the test runner each test file as it finishes and, every 30 s, the files
  still running.

### The list of unmet items

`make unmet` (also printed by `make` and `make test`) reads the specification's inventory and this
build's results, and prints in sections: rows not built (with their reason); built rows not met in this
build (a gate failed or did not run); built rows gated by the tests that are not run in this build
(`make` runs no tests and drops the results of an earlier test run: "not run in this build (make test
runs it)"); listed misses; and the CI rows (order, wall time, `tests/cases/` and `tests/fixtures/`), each
shown with its figures whether met or not.

### Looking at a layout

A cell's GDS is `build/cells/<cell>/<cell>.gds`. To open it with the kit's technology and layer
properties (layer names and colours of `sg13g2.lyp`, which the technology file names):

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt build/cells/etchmux_mux2tg_1/etchmux_mux2tg_1.gds

or give the layer properties alone with `-l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp`. The
DRC's abutment array (`build/reports/drc/drc_all.gds`) and the routed block
(`build/block/drc/etchmux_scan_chain.gds`, the copy of ORFS's final GDS the block's DRC ran on) open the
same way.

## Where things are

- `docs/flow.md`: how the flow is put together: files, build products, step scripts and their gates.
- `docs/spec.md`: the specification: corners, row geometry, pin order, Liberty conventions, every limit a
  gate judges by, and the inventory of the whole scope with the status of each row.
- `cells/<cell>/` schematic, symbol and Magic layout script; `flow/` one Tcl script per step;
  `bench/` SPICE benches; `block/` the scan-chain block; `lib/` committed views; `tests/` the tests.
- Everything generated goes under `build/` (never committed).
- The comparison of the project's cells with the kit's: `build/reports/comparison.md`, written by the
  kitcompare step on every run (`make report` prints it); the committed copy is `docs/comparison.md`
  (`make update-views` refreshes it).
- `tests/`: `run.tcl` runs every `test_*.tcl`; `tests/cases/` holds the test inputs the project writes,
  `tests/fixtures/` the files taken from elsewhere (its README.md gives each one's origin),
  `tests/patches/` the planted bugs.

## What is built now

Five cells, each taken through every sign-off step above, each a CI gate:

| cell | topology | sites | README |
|---|---|---|---|
| `etchmux_mux2tg_1` | transmission-gate 2:1 mux, drive 1 | 9 | `cells/etchmux_mux2tg_1/README.md` |
| `etchmux_mux2ci_1` | clocked-inverter 2:1 mux, drive 1 | 8 | `cells/etchmux_mux2ci_1/README.md` |
| `etchmux_mux2aoi_1` | AOI-style static 2:1 mux, drive 1 | 9 | `cells/etchmux_mux2aoi_1/README.md` |
| `etchmux_einv_1` | tri-state inverter (the kit's einvn pins: A, TE_B active low, Z), drive 1 | 6 | `cells/etchmux_einv_1/README.md` |
| `etchmux_einv_2` | tri-state inverter, drive 2 | 9 | `cells/etchmux_einv_2/README.md` |

Each cell's README gives its devices, its sizing and stacking and the input states they aim at. The
kit has no drive-1 tri-state cell; `etchmux_einv_1` fills that gap. The tri-state inverters' Liberty
carries `three_state` on Z, the A -> Z arc, and the enable (Z->1, Z->0) and disable (0->Z, 1->Z) arcs
from TE_B, measured as the specification's section "Three-state timing" defines them, and six leakage
states (enabled with A at 0 and 1; disabled with A at 0 and 1, the bus holding Z at 0 and at 1).

The kit's `sg13g2_mux2_1` is measured by the same benches beside the three muxes, and the kit's
`sg13g2_einvn_2` and `sg13g2_ebufn_2` beside `etchmux_einv_2`; the comparison report sets the kit's
Liberty figures beside each and says where the kit's Liberty leaves an arc or a state out, and ranks the
cells of one function by leakage at each corner (by the least state, the mean and the greatest state, as
measured). The scan-chain block routed by ORFS holds three chains of 8 stages, one per mux topology, and
an 8-bit test bus whose bits are each driven by one `etchmux_einv_1` and one `etchmux_einv_2`, one
enabled at a time. Every other cell, view, kit comparison and the written study are not built yet:
`make unmet` lists each with its reason, and also lists any built row whose gate did not pass in the
current build.

## Tools

Output of `tclsh flow/tools.tcl -markdown` on the development machine (Debian 13):

| tool | path | version |
|---|---|---|
| magic | /usr/local/bin/magic | 8.3.629 |
| netgen | /usr/local/bin/netgen | 1.5.321 |
| xschem | /usr/local/bin/xschem | 3.4.7 |
| ngspice | /usr/local/bin/ngspice | ngspice-45 |
| klayout | /usr/local/bin/klayout | 0.30.8 |
| iverilog | /usr/local/bin/iverilog | 13.0 (stable) |
| vvp | /usr/local/bin/vvp | 13.0 (stable) |
| openroad | /usr/local/bin/openroad | 26Q2 |
| sta | /usr/local/bin/sta | 3.1.0 |
| yosys | /usr/local/bin/yosys | Yosys 0.69+post |
| make | /usr/bin/make | 4.4.1 |
| patch | /usr/bin/patch | 2.8 |
| git | /usr/bin/git | 2.47.3 |
| PYTHON_EXE klayout module | /opt/eda/bin/python3 | 0.30.12 |
| tclsh tcllib | /usr/bin/tclsh | 8.6.16 tcllib 2.0 |
| kit ihp-sg13g2 | /opt/pdk/ihp-sg13g2 | CHANGELOG: Unreleased - 2024-10-14 |
| ORFS (FLOW_HOME) | /opt/orfs/flow | no version file; platform ihp-sg13g2 present |

The kit's files carry no release number; its changelog's newest section is the one shown. Every tool the
scope names is served here and used as named; none was replaced by another. Where `.ci/run` has to
install a missing tool from Debian, Debian's version is used (often older: Debian 13 has netgen 1.5.133,
xschem 3.4.4, ngspice 44, Yosys 0.52), and `flow/tools.tcl` prints it at the start of the run.
