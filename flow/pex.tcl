# Step "pex": Magic parasitic extraction (R and C, coupling included) of each cell into an ngspice
# subcircuit: build/cells/C/C.pex.spice, ports in the specification's order. With -kit NAME it extracts
# the kit's cell NAME from the kit's GDS the same way (build/kit/NAME/NAME.pex.spice, ports in the order
# of the kit's CDL), so that the kit's cells and the project's are simulated alike.
# Without -cell or -kit it extracts every project cell and every built row of the spec's kit_cells.
# Usage: tclsh flow/pex.tcl ?-cell C? ?-kit NAME? ?-root DIR? ?-build DIR?
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]
set o [gate::opts $argv]
set root [dict get $o root]
set build [dict get $o build]
spec::set_file [file join $root docs spec.md]
set gatename [expr {[dict exists $o kit] ? "pex_kit" : "pex"}]
set magic [gate::require_tool $gatename magic]
if {![info exists ::env(PDK_ROOT)]} { gate::fail $gatename "PDK_ROOT is not set" }
set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2]
set rc [gate::require_file $gatename [file join $kitdir libs.tech magic ihp-sg13g2.magicrc]]

# The order the ports must have: the spec's pins table, or the kit CDL's .SUBCKT line.
proc port_order {cell kit} {
    global kitdir gatename
    if {!$kit} { return [spec::value pins $cell ports] }
    set cdl [gate::require_file $gatename [file join $kitdir libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]]
    set fh [open $cdl]; set text [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.SUBCKT $cell (.*)$" $text -> ports]} {
        gate::fail $gatename "no .SUBCKT $cell in the kit's CDL"
    }
    return [string trim $ports]
}

proc extract {cell kit} {
    global magic rc build gatename kitdir
    if {$kit} {
        set out [file join $build kit $cell]
        set load "gds read [list [file join $kitdir libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]]\nload $cell"
    } else {
        set out [file join $build cells $cell]
        gate::require_file $gatename [file join $out $cell.mag]
        set load "load $cell"
    }
    file mkdir $out
    set pex [file join $out $cell.pex.spice]
    file delete -force $pex
    set run [file join $out run_pex.tcl]
    set fh [open $run w]
    puts $fh "cd [list $out]
$load
select top cell
extract path [list $out]
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o [list $pex]
quit -noprompt"
    close $fh
    lassign [gate::run $magic -dnull -noconsole -rcfile $rc $run] code log
    set fh [open [file join $out pex.log] w]; puts $fh $log; close $fh
    if {![file exists $pex] || [file size $pex] == 0} {
        gate::fail $gatename "$cell: Magic wrote no extracted netlist (exit $code; see [file join $out pex.log])"
    }
    # Put the ports in the required order: the .subckt line is rewritten as a permutation of itself.
    set want [port_order $cell $kit]
    set fh [open $pex]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^\\.subckt ${cell}( |\$)"]
    if {$i < 0} { gate::fail $gatename "$cell: no .subckt $cell line in $pex" }
    # Continuation lines (+ ...) belong to the header.
    set header [lindex $lines $i]; set j [expr {$i + 1}]
    while {[string match "+*" [lindex $lines $j]]} { append header " " [string range [lindex $lines $j] 1 end]; incr j }
    set have [lrange $header 2 end]
    if {[lsort $have] ne [lsort $want]} {
        gate::fail $gatename "$cell: extracted ports {$have} are not the required ports {$want}"
    }
    set lines [lreplace $lines $i [expr {$j - 1}] ".subckt $cell $want"]
    set devices [llength [lsearch -all -regexp $lines {^X\S+ .*sg13_lv_(n|p)mos}]]
    if {$devices == 0} { gate::fail $gatename "$cell: no sg13_lv device in $pex" }
    set fh [open $pex w]; puts -nonewline $fh [join $lines \n]; close $fh
    return "$cell: $devices devices, [llength [lsearch -all -regexp $lines {^C}]] capacitors, [llength [lsearch -all -regexp $lines {^R}]] resistors"
}

set details {}
if {[dict exists $o kit]} {
    foreach k [dict get $o kit] { lappend details [extract $k 1] }
} else {
    set cells [dict get $o cell]
    if {$cells eq ""} { set cells [spec::cells] }
    foreach c $cells { lappend details [extract $c 0] }
    # Without -cell: also the kit's cells that are measured beside the project's.
    if {[dict get $o cell] eq ""} {
        foreach r [spec::table kit_cells] {
            if {[dict get $r status] eq "built"} { lappend details [extract [dict get $r kit_cell] 1] }
        }
    }
}
gate::pass $gatename [join $details "; "]
