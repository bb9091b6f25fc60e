# ORFS design configuration of the scan-chain block (platform ihp-sg13g2). flow/block.tcl runs it as
# one make and passes, from the specification and the build, the variables named BLOCK_*:
#   BLOCK_SDC                  the SDC written by flow/sdc.tcl
#   BLOCK_CORNERS              the corners of the specification (typ slow)
#   BLOCK_TYP_LIBS, BLOCK_SLOW_LIBS   the project's Liberty of each corner
#   BLOCK_LEFS, BLOCK_GDS      the project's cell LEF and GDS
#   BLOCK_CELLS                the project's cells (kept from the resizer's swaps)
#   BLOCK_NETLIST              block/scan_chain.v flattened by flow/block.tcl with Yosys
export DESIGN_NAME     = etchmux_scan_chain
export DESIGN_NICKNAME = etchmux_scan_chain
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))scan_chain.v
# The test bus puts two tri-state drivers on each of its nets, which the `check -assert` of ORFS's own
# synthesis refuses: ORFS takes the netlist that flow/block.tcl flattened from VERILOG_FILES instead.
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
# Floorplan's dead-logic removal deletes one of two drivers of a net: the project's cells are dont_touch
# through it, and released after it (left set, the power hookup skips them).
export PRE_FLOORPLAN_TCL  = $(dir $(DESIGN_CONFIG))floorplan_keep.tcl
export POST_FLOORPLAN_TCL = $(dir $(DESIGN_CONFIG))floorplan_release.tcl
export SDC_FILE      = $(BLOCK_SDC)

export CORNERS              = $(BLOCK_CORNERS)
export ADDITIONAL_TYP_LIBS  = $(BLOCK_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(BLOCK_SLOW_LIBS)
export ADDITIONAL_LEFS      = $(BLOCK_LEFS)
export ADDITIONAL_GDS       = $(BLOCK_GDS)
# Each project cell has a footprint of its own; listed here, the resizer never places a new one, while
# the instances of the netlist stay.
export DONT_USE_CELLS      += $(BLOCK_CELLS)

# ORFS's clock tree arguments with -dont_use_dummy_load added: the dummy loads CTS adds to balance the
# tree (inverters with an open output, clkload*) have no parasitics on their outputs, and OpenSTA counts
# them as unannotated drivers (limit block_unannotated_nets_max).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# 17.5 um margin for the power grid's rings. A smaller core stopped the platform's power grid with
# PDN-0185 in a probe run of ORFS on this machine, whose command and commit were not recorded. The three
# chains of 8 stages and the test bus (25 flops with the select's, 24 muxes, 16 tri-state inverters, the
# decode and the port buffers) fill this core under PLACE_DENSITY: ORFS's line at routing
# (logs/.../5_2_route.log) was "Design area 2366 um^2 30% utilization." in the run of `make block JOBS=2`
# at commit 5dc9794.
export DIE_AREA      = 0 0 125 125
export CORE_AREA     = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.35
