# ORFS's POST_FLOORPLAN_TCL of the block (block/config.mk): clears the dont_touch mark that
# block/floorplan_keep.tcl set on the project's cells for floorplan's dead-logic removal, so that the
# power hookup and the later stages treat them as every other instance.
set keep {}
foreach inst [get_cells *] {
    if {[get_property $inst ref_name] in $::env(BLOCK_CELLS)} { lappend keep $inst }
}
puts "block floorplan hook: unset_dont_touch on [llength $keep] instances of the project's cells"
if {[llength $keep]} { unset_dont_touch $keep }
