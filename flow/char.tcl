# Characterization (gate char, with flow/liberty.tcl and flow/verilog.tcl): leakage of every input
# state, input capacitance of every pin, delay and output transition of every arc over the Liberty's
# slew x load table, from the extracted netlist, at every corner of the spec's corners table.
#   tclsh flow/char.tcl ?-cell C | -kit K? ?-corner typ|slow? ?-jobs N? ?-netlist PATH?
#     no -cell/-kit: every cell of the spec's pins table (the char gate's run)
#     -kit K         a kit cell of the spec's kit_cells table, from build/kit/K/K.pex.spice
#     -corner        one corner (default: every corner)
#     -jobs N        ngspice processes at once, one thread each (default: $JOBS, else the core count)
#     -netlist PATH  characterize this netlist instead of the extracted one (one cell only); the results
#                    say so, and flow/liberty.tcl refuses them
# Writes build/char/CELL/CORNER/results.tcl and a summary; run folders under build/char/CELL/CORNER/.
# A missing extracted netlist, a missing ngspice, or any figure not parsed fails (exit 1, and gate char
# fails when the run was the gate's).
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] charlib.tcl]

set o [gate::opts $argv]
set build [dict get $o build]
set full [expr {[dict get $o cell] eq "" && ![dict exists $o kit]}]
# Only the gate's own run (every project cell) writes the char gate's fail; other runs just exit 1.
proc stop {reason} {
    global full
    if {$full} { gate::fail char $reason }
    puts "FAIL: $reason"
    exit 1
}

if {[catch {
    if {[dict exists $o kit]} {
        set cells [list [dict get $o kit]]
        if {[dict get [char::cell_info [dict get $o kit]] kind] ne "kit"} { error "[dict get $o kit] is not a kit cell of the spec's kit_cells table" }
    } elseif {[dict get $o cell] ne ""} {
        set cells [list [dict get $o cell]]
        if {[dict get [char::cell_info [dict get $o cell]] kind] ne "project"} { error "[dict get $o cell] is not a cell of the spec's pins table" }
    } else {
        set cells [char::project_cells]
    }
    set corners [expr {[dict exists $o corner] ? [list [dict get $o corner]] : [char::corners]}]
    foreach c $corners { char::corner_info $c }
    # Default: the core count (nproc reads OMP_NUM_THREADS, which the flow sets to 1 for ngspice).
    if {[dict exists $o jobs]} {
        set jobs [dict get $o jobs]
    } elseif {[info exists ::env(JOBS)] && [string is integer -strict $::env(JOBS)]} {
        set jobs $::env(JOBS)
    } else {
        set jobs [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} { error "-jobs must be a positive integer, got '$jobs'" }
    set given [expr {[dict exists $o netlist] ? [dict get $o netlist] : ""}]
    if {$given ne "" && [llength $cells] != 1} { error "-netlist needs one cell (-cell or -kit)" }
} msg]} { stop $msg }

if {[auto_execok ngspice] eq ""} { stop "tool 'ngspice' is not on PATH" }

set t0 [clock milliseconds]
if {[catch {
    set plans {}
    set jl {}
    set netlists {}
    foreach cell $cells {
        dict set netlists $cell [char::netlist $cell [dict get [char::cell_info $cell] kind] $build $given]
    }
    set shapes [char::driver_shapes $corners [file join $build char shape] $jobs]
    foreach cell $cells {
        foreach corner $corners {
            set p [char::plan $cell $corner [dict get $netlists $cell] [dict get $shapes $corner] \
                [file join $build char $cell $corner]]
            lappend plans $p
            lappend jl {*}[char::plan_jobs $p]
        }
    }
    puts "characterization: [llength $cells] cell(s) x [llength $corners] corner(s), [llength $jl] ngspice decks, $jobs at once"
    flush stdout
    set logs [char::run_pool $jl $jobs]
    foreach p $plans {
        set r [char::collect $p $logs]
        set path [char::results_path $build [dict get $p cell] [dict get $p corner]]
        char::write_results $path $r
        set ls [dict get $r leakage_summary]
        set nl [dict get $r netlist]
        puts [format "%s %s: netlist %s (%s); leakage min %.4g mean %.4g max %.4g pW; %d arcs; results %s" \
            [dict get $p cell] [dict get $p corner] [dict get $nl path] [dict get $nl source] \
            [dict get $ls min] [dict get $ls mean] [dict get $ls max] [llength [dict get $r arcs]] $path]
    }
} msg]} { stop $msg }
puts [format "characterization took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit 0
