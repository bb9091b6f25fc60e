# Step "netlist": exports each cell's xschem schematic to the two netlists the flow uses.
#   build/cells/C/C.cdl    M-prefixed devices (the kit's KLayout LVS reference)
#   build/cells/C/C.spice  X-prefixed devices in a .subckt (ngspice)
# The .subckt port order comes from the schematic's pin numbers; flow/portorder.tcl compares it with
# the specification. Usage: tclsh flow/netlist.tcl ?-cell C? ?-spec FILE? ?-root DIR? ?-build DIR? ?-scratch DIR?
# The cells are those of the specification's pins table (gate::cells: an empty table fails, an unknown
# -cell name stops the run with exit 2 and no result); the gate passes only when both netlists of every
# one of them were written and read back, each .subckt with the ports the pins table names.
# -cell and -spec FILE (another specification than docs/spec.md) narrow the check: the verdict goes
# under -scratch DIR (or a -build other than the repository's build/), never build/results.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]
set o [gate::opts $argv {spec}]
set root [dict get $o root]
set cells [gate::cells $o]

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
    if {[catch {spec::value pins $cell ports} want]} { gate::fail netlist $want }
    foreach {kind tcl} {cdl {set lvs_netlist 1} spice {set top_is_subckt 1}} {
        set f [file join $out $cell.$kind]
        file delete -force $f
        lassign [gate::run $xschem -n -s -q -x --rcfile $rc --tcl "$tcl; set undo_type memory" \
                     -o $out -N $cell.$kind $sch] code log
        if {$code != 0 || ![file exists $f]} {
            gate::fail netlist "xschem did not write $f (exit $code): [string range $log 0 400]"
        }
        set fh [open $f]; set text [read $fh]; close $fh
        if {![regexp -line "^\\.subckt ${cell}( .*)?\$" $text -> ports]} {
            gate::fail netlist "$f has no .subckt $cell line"
        }
        # Every port of the specification's pins table, and no other (their order: flow/portorder.tcl).
        if {[lsort [string trim $ports]] ne [lsort $want]} {
            gate::fail netlist "$f: .subckt $cell has ports {[string trim $ports]}, the specification's pins table {$want}"
        }
        set prefix [expr {$kind eq "cdl" ? "M" : "X"}]
        if {![regexp -line "^${prefix}\\S+ .*sg13_lv_(n|p)mos" $text]} {
            gate::fail netlist "$f has no ${prefix}-prefixed sg13_lv device line"
        }
    }
}
gate::pass netlist "[llength $cells] cell(s): $cells"
