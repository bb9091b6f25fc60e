# ORFS design configuration of the scan-chain block (platform ihp-sg13g2). flow/block.tcl runs it as
# one make and passes, from the specification and the build, the variables named BLOCK_*:
#   BLOCK_SDC                  the SDC written by flow/sdc.tcl
#   BLOCK_CORNERS              the corners of the specification (typ slow)
#   BLOCK_TYP_LIBS, BLOCK_SLOW_LIBS   the project's Liberty of each corner
#   BLOCK_LEFS, BLOCK_GDS      the project's cell LEF and GDS
#   BLOCK_CELLS                the project's cells (kept from the resizer's swaps)
export DESIGN_NAME     = etchmux_scan_chain
export DESIGN_NICKNAME = etchmux_scan_chain
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))scan_chain.v
export SDC_FILE      = $(BLOCK_SDC)

export CORNERS              = $(BLOCK_CORNERS)
export ADDITIONAL_TYP_LIBS  = $(BLOCK_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(BLOCK_SLOW_LIBS)
export ADDITIONAL_LEFS      = $(BLOCK_LEFS)
export ADDITIONAL_GDS       = $(BLOCK_GDS)
# Each project cell has a footprint of its own; listed here, the resizer never places a new one, while
# the instances of the netlist stay.
export DONT_USE_CELLS      += $(BLOCK_CELLS)

# The platform's power grid needs a core of about 60 um or more; 17.5 um margin for its rings. The three
# chains of 8 stages (24 flops, 24 muxes, the port buffers) fill about 27 % of a 90 um core, under
# PLACE_DENSITY.
export DIE_AREA      = 0 0 125 125
export CORE_AREA     = 17.5 17.5 107.5 107.5
export PLACE_DENSITY = 0.35
