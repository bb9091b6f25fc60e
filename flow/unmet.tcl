#!/usr/bin/env tclsh
# The one list of unmet items. Reads the specification's `inventory` table and this build's results:
#   - every row whose status is not `built`, with the row's reason;
#   - every `built` row whose gates (column `gates`, space-separated) did not all pass in this build:
#     build/results/GATE.pass missing -> "gate GATE did not pass in this build: <GATE.fail's line>", or
#     "gate GATE was not run in this build" when neither result file exists; a `built` row that names no
#     gate is listed too (nothing shows it met);
#   - every listed miss in build/tests/misses.txt (fault tests that failed; tests/run.tcl writes them).
# Rule for the gate name `tests` (rows of planted patches and damaged copies): it passes for a row when
#   (1) build/results/tests.pass exists: `make test` writes it when tests/run.tcl exited 0 (every test
#       file ran and wrote results, no gate test failed), and
#   (2) build/tests/*.results hold at least one fault test whose name contains the row's id (for example
#       "damage.spacing: ..."), and every such fault test passed.
#   A run of the tests without `make test`, or a fault test not named with the row id, leaves the row listed.
# Output: a header line with the count, then one line per item: `id | item | reason`.
# Exit status: always 0 (a list, not a gate), except 2 when the specification cannot be read.
#   tclsh flow/unmet.tcl ?-spec FILE? ?-build DIR?
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] gate.tcl]

set o [gate::opts $argv]
if {[dict exists $o spec]} { spec::set_file [dict get $o spec] }
set build [dict get $o build]

if {[catch {spec::table inventory} inventory]} {
    puts stderr "unmet: cannot read the specification's inventory: $inventory"
    exit 2
}
foreach col {id item status gates reason} {
    if {![llength $inventory] || ![dict exists [lindex $inventory 0] $col]} {
        puts stderr "unmet: the inventory table has no rows or no column '$col'"
        exit 2
    }
}

proc first_line {path} {
    set fh [open $path]; set t [string trim [read $fh]]; close $fh
    return [lindex [split $t \n] 0]
}

# Fault tests recorded by the runner: list of {file name status}.
set faults {}
foreach res [lsort [glob -nocomplain -directory [file join $build tests] *.results]] {
    set fh [open $res]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach l $lines {
        if {[catch {lassign $l kind name status} ] || $kind ne "fault"} continue
        lappend faults [list [file rootname [file tail $res]] $name $status]
    }
}

# Why gate G does not count as passed for row ID ("" when it passed).
proc gate_unmet {id g} {
    global build faults
    set r [file join $build results]
    if {$g eq "tests"} {
        if {![file exists $r/tests.pass]} {
            if {[file exists $r/tests.fail]} { return "the test run did not pass in this build: [first_line $r/tests.fail]" }
            return "the test run (make test) was not run in this build"
        }
        set named {}; set failed {}
        foreach f $faults {
            lassign $f file name status
            if {[string first $id $name] < 0} continue
            lappend named "$file: $name"
            if {$status ne "pass"} { lappend failed "$file: $name" }
        }
        if {![llength $named]} { return "no fault test named with '$id' in build/tests/*.results" }
        if {[llength $failed]} { return "fault test did not pass: [join $failed {; }]" }
        return ""
    }
    if {[file exists $r/$g.pass]} { return "" }
    if {[file exists $r/$g.fail]} { return "gate $g did not pass in this build: [first_line $r/$g.fail]" }
    return "gate $g was not run in this build"
}

set items {}
foreach row $inventory {
    set id [dict get $row id]
    if {[dict get $row status] ne "built"} {
        set why [dict get $row reason]
        if {$why eq ""} { set why "status '[dict get $row status]', no reason written in the specification" }
        lappend items [list $id [dict get $row item] $why]
        continue
    }
    set gates [dict get $row gates]
    if {![llength $gates]} {
        lappend items [list $id [dict get $row item] "status built but no gate named in column gates"]
        continue
    }
    set whys {}
    foreach g $gates {
        set why [gate_unmet $id $g]
        if {$why ne ""} { lappend whys $why }
    }
    if {[llength $whys]} { lappend items [list $id [dict get $row item] [join $whys {; }]] }
}

set misses [file join $build tests misses.txt]
if {[file exists $misses]} {
    set fh [open $misses]; set lines [split [string trim [read $fh]] \n]; close $fh
    foreach l $lines {
        if {$l eq ""} continue
        set at [string first " -- " $l]
        if {$at < 0} { set what $l; set why "listed miss (no reason written)"
        } else { set what [string range $l 0 [expr {$at - 1}]]; set why "listed miss: [string range $l [expr {$at + 4}] end]" }
        lappend items [list miss $what $why]
    }
}

puts "unmet items: [llength $items] (specification: $spec::file; results: [file join $build results])"
foreach it $items { puts [join $it " | "] }
exit 0
