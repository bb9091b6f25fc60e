# ORFS's PRE_FLOORPLAN_TCL of the block (block/config.mk): floorplan's dead-logic removal deletes one of
# two tri-state drivers on a net (it counts one driver per net), so every instance of a project cell
# (BLOCK_CELLS, from flow/block.tcl) is marked dont_touch before it runs. block/floorplan_release.tcl
# clears the mark after floorplan: left set, the power hookup skips those instances and LVS fails.
set keep {}
foreach inst [get_cells *] {
    if {[get_property $inst ref_name] in $::env(BLOCK_CELLS)} { lappend keep $inst }
}
puts "block floorplan hook: set_dont_touch on [llength $keep] instances of the project's cells"
if {[llength $keep]} { set_dont_touch $keep }
