#!/usr/bin/env tclsh
# The one list of unmet items. Reads the specification's `inventory` table and this build's results, and
# prints every row that is not met, each in a section of its own state:
#   not built      a row whose status is not `built`, with the row's reason;
#   not met        a `built` row whose gates (column `gates`, space-separated) did not all pass in this
#                  build: "gate GATE did not pass in this build: <GATE.fail's line>", or "gate GATE was not
#                  run in this build" when neither build/results/GATE.pass nor .fail exists; a `built` row
#                  that names no gate is not met either (nothing shows it met);
#   not run in this build (make test runs it)
#                  a `built` row gated by the test run (gate `tests`) when the build holds no result of a
#                  test run: `make` builds the products without running the tests, and removes the results
#                  of an earlier test run, so those rows are neither met nor failed;
#   listed miss    each line of build/tests/misses.txt (fault tests that failed; tests/run.tcl writes it);
#   CI rows        every row of kind `ci`, shown whether met or not, with its figures (state met, or one
#                  of the states above); the header counts the unmet ones.
# Gate names with a rule of their own:
#   tests          passes for a row when (1) build/results/tests.pass exists (`make test` writes it when
#                  tests/run.tcl exited 0) and (2) build/tests/*.results hold at least one fault test whose
#                  name contains the row's id, and every such fault test passed. Neither tests.pass nor
#                  tests.fail: "not run in this build (make test runs it)".
#   tests_each_cell  the rule `tests`, and for each cell of the specification's pins table at least one
#                  fault test whose name holds both the row's id and the cell's name (as a whole word): a
#                  damage or planted patch that must be caught on every cell is not met when one cell has
#                  no case of it.
#   tests_each_mux the same over the 2:1 muxes of the pins table only (a function of the form
#                  OUT = P ? Q : R, as spec::cell_function reads it): a fault that only a mux has (its data
#                  inputs swapped).
#   tests_each_three_state  the same over the cells of the pins table with a three_state input only (a
#                  fault that only a three-state cell has: its enable sense inverted). For either, a pins
#                  table with no such cell is not met (a rule over an empty set).
#   ci_wall_time   the wall time of this build's `make test`, from build/wall_time.txt (the Makefile writes
#                  it: target, seconds, cores, jobs, commit, date), and every run recorded in the
#                  specification's `ci_runs` table (for example one on 2 cores under taskset), each judged
#                  against the limit ci_wall_time_max_min (minutes): met when every figure is at or under it.
#                  A build made by `make` (target all) has no CI figure: "not run in this build". An empty
#                  ci_runs table is not met (no recorded run to judge); a ci_runs table that is missing or
#                  lacks a column (run cores command commit wall_s) is a specification that cannot be read.
#   tests_layout   tests/cases/ holds the inputs the project writes (at least one file), tests/fixtures/
#                  the files taken from elsewhere, each listed with its origin in the table of
#                  tests/fixtures/README.md (column `file` and `origin`, read with spec::md_table), no
#                  listed file missing, no file unlisted, and at least one fixture.
# Output: a header line "unmet items: N (...)", a line with the count of each state (CI rows included, and
# said how many), then the sections, each headed "== STATE (count)"; one line per row:
# `id | item | state | reason or figures`.
# Exit status: always 0 (a list, not a gate), except 2 when the specification cannot be read (its inventory
# or ci_runs table missing, or without a column this list reads).
#   tclsh flow/unmet.tcl ?-spec FILE? ?-build DIR? ?-root DIR?
#   (-root: the repository whose tests/ folder is judged; its docs/spec.md unless -spec is given)
source [file join [file dirname [info script]] gate.tcl]

set o [gate::opts $argv]
set build [dict get $o build]
set root [dict get $o root]

if {[catch {spec::table inventory} inventory]} {
    puts stderr "unmet: cannot read the specification's inventory: $inventory"
    exit 2
}
foreach col {id kind item status gates reason} {
    if {![llength $inventory] || ![dict exists [lindex $inventory 0] $col]} {
        puts stderr "unmet: the inventory table has no rows or no column '$col'"
        exit 2
    }
}
# The recorded CI runs (rule ci_wall_time). Every row carries the header's columns (spec::tables checks
# the count), so the first row shows them; an empty table is judged by the rule (not met).
if {[catch {spec::table ci_runs} ci_runs]} {
    puts stderr "unmet: cannot read the specification's ci_runs table: $ci_runs"
    exit 2
}
foreach col {run cores command commit wall_s} {
    if {[llength $ci_runs] && ![dict exists [lindex $ci_runs 0] $col]} {
        puts stderr "unmet: the ci_runs table has no column '$col'"
        exit 2
    }
}

set NOTRUN "not run in this build (make test runs it)"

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

# Minutes with one decimal, from seconds.
proc minutes {s} { return [format %.1f [expr {$s / 60.0}]] }

# The figure of this build's run: dict of build/wall_time.txt, or an error saying what is wrong.
proc wall_figure {} {
    global build
    set f [file join $build wall_time.txt]
    if {![file exists $f]} { error "missing" }
    set fh [open $f]; set text [read $fh]; close $fh
    set d {}
    foreach l [split [string trim $text] \n] {
        if {![regexp {^([a-z_]+) (.*)$} [string trim $l] -> k v]} { error "unparsed line in $f: '$l'" }
        dict set d $k [string trim $v]
    }
    foreach k {target seconds cores commit} {
        if {![dict exists $d $k]} { error "$f has no line '$k'" }
    }
    if {![string is entier -strict [dict get $d seconds]] || [dict get $d seconds] < 0} {
        error "$f: seconds is not a count of seconds: '[dict get $d seconds]'"
    }
    return $d
}

# {state text} of the CI wall-time rule (see the header).
proc wall_time_state {} {
    global NOTRUN ci_runs
    if {[catch {spec::limit ci_wall_time_max_min} limit]} { return [list "not met" "cannot read the limit: $limit"] }
    set lim "limit $limit min (ci_wall_time_max_min)"
    set bad {}; set texts {}; set state met
    if {[catch {wall_figure} d]} {
        if {$d eq "missing"} {
            set state $NOTRUN
            lappend texts "this build: no figure (build/wall_time.txt missing; make test writes it)"
        } else {
            lappend bad "this build: $d"
        }
    } else {
        set s [dict get $d seconds]
        set what "[minutes $s] min ($s s) on this machine, [dict get $d cores] cores, commit [dict get $d commit]"
        if {[dict get $d target] ne "test"} {
            set state $NOTRUN
            lappend texts "this build ran `make [dict get $d target]` in $what: no CI figure"
        } elseif {$s > $limit * 60} {
            lappend bad "this build: make test took $what, over the $lim"
        } else {
            lappend texts "this build: make test took $what"
        }
    }
    # An empty table judges nothing: not met, as a gate over an empty set fails.
    if {![llength $ci_runs]} { lappend bad "recorded runs: the specification's ci_runs table has no row" }
    set two 0
    foreach r $ci_runs {
        set s [dict get $r wall_s]
        if {![string is entier -strict $s] || $s < 0} { lappend bad "recorded run [dict get $r run]: wall_s '$s' is not a count of seconds"; continue }
        if {[dict get $r cores] eq "2"} { incr two }
        set what "recorded run [dict get $r run]: [minutes $s] min ($s s) on [dict get $r cores] cores, `[dict get $r command]`, commit [dict get $r commit]"
        if {$s > $limit * 60} { lappend bad "$what, over the $lim" } else { lappend texts $what }
    }
    if {!$two} { lappend texts "on 2 cores: not measured (no run of 2 cores in the specification's ci_runs table)" }
    if {[llength $bad]} { return [list "not met" "[join [concat $bad $texts] {; }]; $lim"] }
    return [list $state "[join $texts {; }]; $lim"]
}

# {state text} of the tests/cases and tests/fixtures layout rule (see the header).
proc tests_layout_state {} {
    global root
    set bad {}
    set cases [lsort [glob -nocomplain -types f -directory [file join $root tests cases] *]]
    if {![llength $cases]} { lappend bad "tests/cases/ holds no file" }
    set fixdir [file join $root tests fixtures]
    set present {}
    if {[file isdirectory $fixdir]} {
        set todo [list $fixdir]
        while {[llength $todo]} {
            set dir [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach p [lsort [glob -nocomplain -directory $dir *]] {
                if {[file isdirectory $p]} { lappend todo $p; continue }
                set rel [string range $p [expr {[string length $fixdir] + 1}] end]
                if {$rel ne "README.md"} { lappend present $rel }
            }
        }
    }
    set readme [file join $fixdir README.md]
    set listed {}
    if {![file exists $readme]} {
        lappend bad "tests/fixtures/README.md is missing"
    } else {
        set fh [open $readme]; set text [read $fh]; close $fh
        if {[catch {spec::md_table $text} rows]} {
            lappend bad "tests/fixtures/README.md: its table cannot be read: $rows"; set rows {}
        } elseif {[llength $rows] && (![dict exists [lindex $rows 0] file] || ![dict exists [lindex $rows 0] origin])} {
            lappend bad "tests/fixtures/README.md: its table has no column 'file' and 'origin'"; set rows {}
        }
        foreach r $rows {
            set name [string trim [dict get $r file] "` "]
            if {$name in $listed} { lappend bad "tests/fixtures/README.md lists $name twice" }
            lappend listed $name
            if {[dict get $r origin] eq ""} { lappend bad "tests/fixtures/README.md gives no origin for $name" }
            if {$name ni $present} { lappend bad "tests/fixtures/README.md lists $name, which is not in tests/fixtures/" }
        }
        foreach p $present {
            if {$p ni $listed} { lappend bad "tests/fixtures/$p is not listed with its origin in tests/fixtures/README.md" }
        }
        if {![llength $present]} { lappend bad "tests/fixtures/ holds no fixture (no file taken from elsewhere is committed)" }
    }
    set text "tests/cases/: [llength $cases] file(s); tests/fixtures/: [llength $present] fixture(s), [llength $listed] listed in its README.md"
    if {[llength $bad]} { return [list "not met" "[join $bad {; }]; $text"] }
    return [list met $text]
}

# The cells of the pins table a per-cell rule G judges: every one (tests_each_cell), the 2:1 muxes
# (tests_each_mux: function OUT = S ? A1 : A0) or those with a three_state input (tests_each_three_state).
proc cells_of_rule {g} {
    set out {}
    foreach c [spec::cells] {
        set f [spec::cell_function $c]
        switch -- $g {
            tests_each_cell { lappend out $c }
            tests_each_mux { if {[regexp {^\s*\w+\s*\?\s*\w+\s*:\s*\w+\s*$} [dict get $f expr]]} { lappend out $c } }
            tests_each_three_state { if {[dict get $f three_state] ne ""} { lappend out $c } }
            default { error "no per-cell rule $g" }
        }
    }
    return $out
}

# {state reason} of gate G for row ID: state met, "not met" or $NOTRUN.
proc gate_state {id g} {
    global build faults NOTRUN
    set r [file join $build results]
    switch -- $g {
        ci_wall_time { return [wall_time_state] }
        tests_layout { return [tests_layout_state] }
        tests - tests_each_cell - tests_each_mux - tests_each_three_state {
            if {![file exists $r/tests.pass]} {
                if {[file exists $r/tests.fail]} { return [list "not met" "the test run did not pass in this build: [first_line $r/tests.fail]"] }
                return [list $NOTRUN "the tests were not run on this build's products"]
            }
            set named {}; set failed {}
            foreach f $faults {
                lassign $f file name status
                if {[string first $id $name] < 0} continue
                lappend named "$file: $name"
                if {$status ne "pass"} { lappend failed "$file: $name" }
            }
            if {![llength $named]} { return [list "not met" "no fault test named with '$id' in build/tests/*.results"] }
            if {[llength $failed]} { return [list "not met" "fault test did not pass: [join $failed {; }]"] }
            if {$g ne "tests"} {
                if {[catch {cells_of_rule $g} cells]} { return [list "not met" "the cells of the pins table cannot be read: $cells"] }
                if {![llength $cells]} { return [list "not met" "the pins table has no cell the rule $g judges"] }
                set without {}
                foreach c $cells {
                    set hit 0
                    foreach n $named { if {[regexp -- "\\m[string map {. \\.} $c]\\M" $n]} { set hit 1; break } }
                    if {!$hit} { lappend without $c }
                }
                if {[llength $without]} { return [list "not met" "no fault test named with '$id' for cell(s) [join $without {, }]"] }
                return [list met "[llength $named] fault test(s) passed, on each of the [llength $cells] cells [dict get {tests_each_cell {of the pins table} tests_each_mux {that are 2:1 muxes} tests_each_three_state {with a three_state input}} $g]"]
            }
            return [list met "[llength $named] fault test(s) passed"]
        }
    }
    if {[file exists $r/$g.pass]} { return [list met "gate $g passed: [first_line $r/$g.pass]"] }
    if {[file exists $r/$g.fail]} { return [list "not met" "gate $g did not pass in this build: [first_line $r/$g.fail]"] }
    return [list "not met" "gate $g was not run in this build"]
}

# {state reason} of one inventory row.
proc row_state {row} {
    global NOTRUN
    set id [dict get $row id]
    if {[dict get $row status] ne "built"} {
        set why [dict get $row reason]
        if {$why eq ""} { set why "status '[dict get $row status]', no reason written in the specification" }
        return [list "not built" $why]
    }
    set gates [dict get $row gates]
    if {![llength $gates]} { return [list "not met" "status built but no gate named in column gates"] }
    set states {}; set whys {}; set all {}
    foreach g $gates {
        lassign [gate_state $id $g] st why
        lappend states $st; lappend all $why
        if {$st ne "met"} { lappend whys $why }
    }
    if {"not met" in $states} { return [list "not met" [join $whys {; }]] }
    if {$NOTRUN in $states} { return [list $NOTRUN [join $whys {; }]] }
    return [list met [join $all {; }]]
}

set sections [list "not built" "not met" $NOTRUN "listed miss" "CI rows"]
set heads [dict create "not built" "not built" "not met" "not met in this build" $NOTRUN $NOTRUN \
    "listed miss" "listed misses (fault tests that failed)" "CI rows" "CI rows, shown with their figures whether met or not"]
set lines [dict create]
foreach s $sections { dict set lines $s {} }
set count [dict create]; set ci_count [dict create]
foreach s [lrange $sections 0 3] { dict set count $s 0; dict set ci_count $s 0 }

foreach row $inventory {
    lassign [row_state $row] st why
    set line [join [list [dict get $row id] [dict get $row item] $st $why] " | "]
    if {$st ne "met"} { dict incr count $st }
    if {[dict get $row kind] eq "ci"} {
        if {$st ne "met"} { dict incr ci_count $st }
        dict lappend lines "CI rows" $line
    } elseif {$st ne "met"} {
        dict lappend lines $st $line
    }
}

set misses [file join $build tests misses.txt]
if {[file exists $misses]} {
    set fh [open $misses]; set mlines [split [string trim [read $fh]] \n]; close $fh
    foreach l $mlines {
        if {$l eq ""} continue
        set at [string first " -- " $l]
        if {$at < 0} { set what $l; set why "no reason written"
        } else { set what [string range $l 0 [expr {$at - 1}]]; set why [string range $l [expr {$at + 4}] end] }
        dict lappend lines "listed miss" [join [list miss $what "listed miss" $why] " | "]
        dict incr count "listed miss"
    }
}

set total 0
set parts {}
foreach s [lrange $sections 0 3] {
    incr total [dict get $count $s]
    set ci [dict get $ci_count $s]
    lappend parts "[dict get $heads $s]: [dict get $count $s][expr {$ci ? " ($ci of them in the CI rows)" : ""}]"
}
puts "unmet items: $total (specification: $spec::file; results: [file join $build results])"
puts [join $parts "; "]
foreach s $sections {
    puts "== [dict get $heads $s] ([llength [dict get $lines $s]])"
    foreach l [dict get $lines $s] { puts $l }
}
exit 0
