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
| `make` | the main job: installs what is missing (`make setup`), rebuilds every cell from source and takes it through every step in sign-off order (netlist, layout, lefcheck, drc, lvs, pex, function, char, views, uniqueness, kitcompare, block), then prints the comparison report and the list of unmet items; exits non-zero when a gate failed |
| `make test` | the same set-up and steps, then the tests (`tclsh tests/run.tcl`); keeps going after a failed gate, prints the unmet list and each stage's time, exits non-zero when any gate or the tests failed; the last line is `N passed, N failed` |

`make setup` (`.ci/setup`) installs the Debian packages that are missing after one `apt-get update`, and
the klayout Python module from PyPI when `PYTHON_EXE` lacks it, then checks every tool
(`tclsh flow/tools.tcl`). It stops with a message when a tool that is not a Debian package is missing
(Magic, OpenROAD/OpenSTA, the kit, ORFS). CI runs `bash .ci/run`, which installs `make` itself when it is
missing and then runs `make test`.

Other targets:

| command | what it does |
|---|---|
| `make STEP` | one step (`CELL=name` limits it to one cell); each writes `build/results/GATE.pass` or `.fail` |
| `make unmet` | the list of unmet items: inventory rows not built, built rows whose gate did not pass, listed misses |
| `make update-views` | copies the regenerated LEF, Liberty and Verilog views to `lib/` and the comparison report to `docs/comparison.md` |
| `make clean` | removes `build/` |

The environment names where the tools' data lie: `PDK_ROOT` (the kit at `$PDK_ROOT/ihp-sg13g2`),
`FLOW_HOME` (OpenROAD-flow-scripts) and `PYTHON_EXE` (a Python with the klayout module). The Makefile
sets `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1`; `JOBS=N` sets the parallel work (default: the core count).

## Where things are

- `docs/flow.md`: how the flow is put together: files, build products, step scripts and their gates.
- `docs/spec.md`: the specification: corners, row geometry, pin order, Liberty conventions, every limit a
  gate judges by, and the inventory of the whole scope with the status of each row.
- `cells/<cell>/` schematic, symbol and Magic layout script; `flow/` one Tcl script per step;
  `bench/` SPICE benches; `block/` the scan-chain block; `lib/` committed views; `tests/` the tests.
- Everything generated goes under `build/` (never committed).

## What is built now

One cell: `etchmux_mux2tg_1`, the transmission-gate 2:1 mux at drive 1, which the flow takes through every
sign-off step above, each a CI gate, with the kit's `sg13g2_mux2_1` measured by the same benches and a
scan-chain block routed by ORFS. Every other cell, view, kit comparison and the written study are not
built yet: `make unmet` lists each with its reason, and also lists any built row whose gate did not pass
in the current build.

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
