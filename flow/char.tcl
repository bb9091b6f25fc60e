# Characterization (gate char, with flow/liberty.tcl and flow/verilog.tcl): leakage of every input
# state, input capacitance of every pin, delay and output transition of every arc over the Liberty's
# slew x load table, from the extracted netlist, at every corner of the spec's corners table. A
# three-state cell (the spec's pins table names its three_state input): leakage of its six states (an
# enabled state once, a disabled state with the bus holding the output at 0 and at 1), the combinational
# arcs of its enabled states, and its enable and disable arcs as the spec's section "Three-state timing"
# defines them (bench/char_enable.sp at every load, bench/char_disable.sp once per input slew).
#   tclsh flow/char.tcl ?-cell C | -kit K? ?-corner C? ?-jobs N? ?-netlist PATH? ?-build DIR? ?-scratch DIR?
#     no option: every cell of the spec's pins table at every corner of its corners table (the char
#                    gate's run); each cell's results at each corner must hold exactly every leakage
#                    state, the capacitance of every input and every arc with its `when` state, as the
#                    spec and the cell's function name them (char::check_entries)
#     -cell C        these cells only; -corner C one corner only; -netlist PATH this netlist instead of
#                    the extracted one (one cell only: the results say so, and flow/liberty.tcl refuses
#                    them). Each of these narrows the check: the run needs a scratch folder (-scratch
#                    DIR, or a -build other than the repository's build/), writes its results and its
#                    verdict there (DIR/char, DIR/results/char.*), never under build/; without one it
#                    stops with exit 2 and writes nothing (flow/gate.tcl)
#     -kit K         a kit cell of the spec's kit_cells table, from build/kit/K/K.pex.spice, for
#                    flow/kitcompare.tcl: results in build/char/K; not the char gate, so no verdict is
#                    written anywhere (exit 1 and a FAIL line on a failure)
#     -jobs N        ngspice processes at once, one thread each (default: $JOBS, else the core count)
# Writes CHAR/CELL/CORNER/results.tcl and a summary; run folders under CHAR/CELL/CORNER/ (CHAR: the
# build's or the scratch folder's char/). Prints a line as each arc, leakage and capacitance run ends.
# A missing extracted netlist, a missing ngspice, a spec table or limit the method reads that is empty
# or missing, or any figure not parsed fails.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] charlib.tcl]

set o [gate::opts $argv {corner netlist}]
set build [dict get $o build]
set kitrun [dict exists $o kit]
# Results go beside the verdict: under the scratch folder of a narrowed run, else the build.
set work [file dirname [gate::results]]
proc stop {reason} {
    global kitrun
    if {!$kitrun} { gate::fail char $reason }
    puts "FAIL: $reason"
    exit 1
}

if {$kitrun && [dict get $o cell] ne ""} { gate::usage_stop "give -cell or -kit, not both" }
if {[catch {
    if {$kitrun} {
        set cells [list [dict get $o kit]]
        if {[dict get [char::cell_info [dict get $o kit]] kind] ne "kit"} { error "[dict get $o kit] is not a kit cell of the spec's kit_cells table" }
    }
    set all_corners [spec::corners]
} msg]} { stop $msg }
# The project's cells: an unknown -cell name stops the run (exit 2, no result); an empty pins table
# fails the gate.
if {!$kitrun} { set cells [gate::cells $o] }
set corners $all_corners
if {[dict exists $o corner]} {
    if {[dict get $o corner] ni $all_corners} {
        gate::usage_stop "unknown corner [dict get $o corner]: the specification's corners table has [join $all_corners {, }]"
    }
    set corners [list [dict get $o corner]]
}

if {[catch {
    foreach c $corners { char::corner_info $c }
    # Every spec value the method reads, before any simulation.
    char::check_settings $cells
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

# Progress: a line as each group of decks ends (the leakage deck, a pin's capacitance deck, the decks
# of one arc over every input slew), so that no minute of a long run passes without output.
proc progress {name status} {
    global group_of group_left group_label done total t0
    incr done
    set g [dict get $group_of $name]
    if {$status ne "ok"} { puts "char: $name failed: ngspice $status" }
    dict incr group_left $g -1
    if {[dict get $group_left $g] == 0} {
        puts [format "char: %s done \[%d/%d decks, %.0f s\]" [dict get $group_label $g] $done $total \
            [expr {([clock milliseconds] - $t0) / 1000.0}]]
    }
    flush stdout
}

set t0 [clock milliseconds]
if {[catch {
    set plans {}
    set jl {}
    set netlists {}
    foreach cell $cells {
        dict set netlists $cell [char::netlist $cell [dict get [char::cell_info $cell] kind] $build $given]
    }
    puts "char: simulating the driver edge at [join $corners {, }]"
    flush stdout
    set shapes [char::driver_shapes $corners [file join $work char shape] $jobs]
    set group_of {}; set group_left {}; set group_label {}
    foreach cell $cells {
        foreach corner $corners {
            set p [char::plan $cell $corner [dict get $netlists $cell] [dict get $shapes $corner] \
                [file join $work char $cell $corner]]
            lappend plans $p
            set jobs_of_plan [char::plan_jobs $p]
            lappend jl {*}$jobs_of_plan
            set output [dict get $p info output]
            foreach j $jobs_of_plan {
                set name [dict get $j name]
                set deck [lindex [split $name /] end]
                if {[regexp {^arc(\d+)_slew\d+$} $deck -> a]} {
                    set g $cell/$corner/arc$a
                    set arc [lindex [dict get $p arcs] $a]
                    set label "$cell $corner: arc [dict get $arc pin] -> $output when [dict get $arc when] ([dict get $arc sense]), every input slew"
                } elseif {[regexp {^ts(\d+)_slew\d+$} $deck -> a]} {
                    set g $cell/$corner/ts$a
                    set arc [lindex [dict get $p three_state_arcs] $a]
                    set edge [expr {[dict get $arc kind] eq "enable" ? ([dict get $arc value] ? "Z->1" : "Z->0") : ([dict get $arc value] ? "1->Z" : "0->Z")}]
                    set label "$cell $corner: [dict get $arc kind] [dict get $arc pin] -> $output $edge when [dict get $arc when], every input slew"
                } elseif {[regexp {^cap_(\w+)$} $deck -> pin]} {
                    set g $name
                    set label "$cell $corner: input capacitance of $pin"
                } else {
                    set g $name
                    set label "$cell $corner: $deck"
                }
                dict set group_of $name $g
                dict incr group_left $g
                dict set group_label $g $label
            }
        }
    }
    set total [llength $jl]; set done 0
    puts "characterization: [llength $cells] cell(s) x [llength $corners] corner(s), $total ngspice decks, $jobs at once"
    flush stdout
    set logs [char::run_pool $jl $jobs progress]
    foreach p $plans {
        set r [char::collect $p $logs]
        # Exactly the entries the spec and the cell's function name (an error names each missing, extra or
        # repeated one).
        char::check_entries $r
        set path [char::results_path $work [dict get $p cell] [dict get $p corner]]
        char::write_results $path $r
        set ls [dict get $r leakage_summary]
        set nl [dict get $r netlist]
        puts [format "%s %s: netlist %s (%s); leakage min %.4g mean %.4g max %.4g pW; %d arcs%s; results %s" \
            [dict get $p cell] [dict get $p corner] [dict get $nl path] [dict get $nl source] \
            [dict get $ls min] [dict get $ls mean] [dict get $ls max] [llength [dict get $r arcs]] \
            [expr {[llength [dict get $r three_state_arcs]] ? ", [llength [dict get $r three_state_arcs]] enable and disable arcs" : ""}] $path]
    }
} msg]} { stop $msg }
puts [format "characterization took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit 0
