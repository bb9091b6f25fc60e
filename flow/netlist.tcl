# Step "netlist": exports each cell's xschem schematic to the two netlists the flow uses.
#   build/cells/C/C.cdl    M-prefixed devices (the kit's KLayout LVS reference)
#   build/cells/C/C.spice  X-prefixed devices in a .subckt (ngspice)
# The .subckt port order comes from the schematic's pin numbers; flow/portorder.tcl compares it with
# the specification. Usage: tclsh flow/netlist.tcl ?-cell C? ?-root DIR? ?-build DIR?
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]
set o [gate::opts $argv]
set root [dict get $o root]
set cells [spec::step_cells $o]

set xschem [gate::require_tool netlist xschem]
if {![info exists ::env(PDK_ROOT)]} { gate::fail netlist "PDK_ROOT is not set" }
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
gate::require_file netlist $rc
set ::env(PDK) ihp-sg13g2
# xschem needs a writable ~/.xschem; with an empty HOME some runs exit 1 without a netlist.
if {[info exists ::env(HOME)]} { file mkdir [file join $::env(HOME) .xschem] }

foreach cell $cells {
    set sch [gate::require_file netlist [file join $root cells $cell $cell.sch]]
    set out [file join [dict get $o build] cells $cell]
    file mkdir $out
    foreach {kind tcl} {cdl {set lvs_netlist 1} spice {set top_is_subckt 1}} {
        set f [file join $out $cell.$kind]
        file delete -force $f
        lassign [gate::run $xschem -n -s -q -x --rcfile $rc --tcl "$tcl; set undo_type memory" \
                     -o $out -N $cell.$kind $sch] code log
        if {$code != 0 || ![file exists $f]} {
            gate::fail netlist "xschem did not write $f (exit $code): [string range $log 0 400]"
        }
        set fh [open $f]; set text [read $fh]; close $fh
        if {![regexp -line "^\\.subckt ${cell}( .*)?\$" $text]} {
            gate::fail netlist "$f has no .subckt $cell line"
        }
        set prefix [expr {$kind eq "cdl" ? "M" : "X"}]
        if {![regexp -line "^${prefix}\\S+ .*sg13_lv_(n|p)mos" $text]} {
            gate::fail netlist "$f has no ${prefix}-prefixed sg13_lv device line"
        }
    }
}
gate::pass netlist "[llength $cells] cell(s): $cells"
