# flow/unmet.tcl, run on a scratch copy of the specification with a scratch build folder and a scratch
# repository root (results, figures and test folders made here); the real build/results are not read or
# written. Expectations come from the inventory the copy holds and from the limit the copy names; the
# sections and their states are read back from the printed list, never from unmet.tcl's own procedures.
set unmet_script [file join $::tl::root flow unmet.tcl]
set inventory [spec::table inventory]
set NOTRUN "not run in this build (make test runs it)"

# Gates named by `built` rows that are step results (not `tests` and not the unmet list's own rules), and
# the ids of rows gated by `tests`.
# Rows gated by a per-cell rule (tests_each_cell, tests_each_mux, tests_each_three_state) are among the rows
# gated by the test run (tests_rows) and also listed in each_cell_rows with their rule (rule_of).
set per_cell_rules {tests_each_cell tests_each_mux tests_each_three_state}
set own_rules [concat tests $per_cell_rules ci_wall_time tests_layout]
set built_gates {}; set tests_rows {}; set each_cell_rows {}; set rule_of {}
foreach r $inventory {
    if {[dict get $r status] ne "built"} continue
    foreach g [dict get $r gates] {
        if {$g eq "tests" || $g in $per_cell_rules} {
            lappend tests_rows [dict get $r id]
            if {$g in $per_cell_rules} { lappend each_cell_rows [dict get $r id]; dict set rule_of [dict get $r id] $g }
        } elseif {$g ni $own_rules && $g ni $built_gates} { lappend built_gates $g }
    }
}
# The cells of the pins table, read from the specification's text by this test (not by spec.tcl's procs):
# every one, or for RULE the cells it judges: tests_each_mux those whose function is "OUT = S ? A1 : A0"
# in form, tests_each_three_state those whose three_state column names an input (not "-").
proc pins_cells {{rule tests_each_cell}} {
    set lines [split [tl::read_file $::tl::root/docs/spec.md] \n]
    lassign [tl::table_span $lines pins] first end
    set out {}
    foreach l [lrange $lines $first [expr {$end - 1}]] {
        lassign [lmap x [lrange [split $l |] 1 end-1] {string trim $x}] cell ports function three_state
        switch -- $rule {
            tests_each_cell { lappend out $cell }
            tests_each_mux { if {[regexp {^\w+ = \w+ \? \w+ : \w+$} $function]} { lappend out $cell } }
            tests_each_three_state { if {$three_state ne "-"} { lappend out $cell } }
        }
    }
    return $out
}
# The planted fault lines of a met build: one per row, and for a tests_each_cell row one per cell of the
# pins table; STATUS_OF maps "ID" (every cell's case of a tests_each_cell row) or "ID CELL" to a status
# other than pass; SKIP lists "ID CELL" left out.
proc planted_lines {{status_of {}} {skip {}}} {
    set lines {}
    foreach id $::tests_rows {
        if {$id in $::each_cell_rows} {
            foreach c [pins_cells [dict get $::rule_of $id]] {
                if {"$id $c" in $skip} continue
                set st [expr {[dict exists $status_of "$id $c"] ? [dict get $status_of "$id $c"] : [dict exists $status_of $id] ? [dict get $status_of $id] : "pass"}]
                lappend lines [list fault "$id: $c: planted case" $st [expr {$st eq "pass" ? "" : "planted"}]]
            }
        } else {
            set st [expr {[dict exists $status_of $id] ? [dict get $status_of $id] : "pass"}]
            lappend lines [list fault "$id: planted case" $st [expr {$st eq "pass" ? "" : "planted"}]]
        }
    }
    return $lines
}
proc ci_ids {} { lmap r $::inventory { if {[dict get $r kind] ne "ci"} continue; dict get $r id } }

# The limit the copy names, read from the limits table's text by this test (not by spec.tcl's procs).
proc wall_limit_min {} {
    set text [tl::read_file $::tl::root/docs/spec.md]
    if {![regexp -line {^\| ci_wall_time_max_min \| ([0-9.]+) \| min \|} $text -> v]} {
        fail "the specification's limits table has no row ci_wall_time_max_min in minutes"
    }
    return $v
}

# A scratch folder with a copy of the spec, a repository root whose tests/ folders are laid out as the
# row ci.tests_layout asks, and a build folder where every built row is met: every step gate passed, the
# test run passed with a fault test per row, and make test took WALL seconds.
proc met_build {name {wall ""}} {
    set d [tl::scratch $name]
    if {$wall eq ""} { set wall [expr {int([wall_limit_min] * 60) - 60}] }
    file copy $::tl::root/docs/spec.md $d/spec.md
    foreach g [concat $::built_gates tests] { tl::write_file $d/build/results/$g.pass "planted pass\n" }
    tl::write_file $d/build/tests/test_planted.results "[join [planted_lines] \n]\n"
    write_wall $d test $wall
    tl::write_file $d/root/tests/cases/input.txt "a case\n"
    tl::write_file $d/root/tests/fixtures/tool.out "captured\n"
    tl::write_file $d/root/tests/fixtures/README.md "# fixtures\n\n| file | origin | used by |\n|---|---|---|\n| `tool.out` | planted | test_unmet |\n"
    return $d
}

proc write_wall {d target seconds {cores 8}} {
    tl::write_file $d/build/wall_time.txt "target $target\nseconds $seconds\ncores $cores\njobs 2\ncommit abc1234\ndate 2025-01-01T00:00:00Z\n"
}

proc set_runs {d rows} {
    tl::write_file $d/spec.md [tl::set_table [tl::read_file $d/spec.md] ci_runs $rows]
}

# Runs unmet.tcl on D (its tests/ folders judged under ROOT, default D/root); returns a list of
# {section id item state reason}, checking the header's count against the printed rows.
proc unmet {d {root ""}} {
    if {$root eq ""} { set root $d/root }
    lassign [tl::run [info nameofexecutable] $::unmet_script -spec $d/spec.md -build $d/build -root $root] code out
    if {$code != 0} { fail "flow/unmet.tcl exited $code:\n$out" }
    set lines [split [string trim $out] \n]
    if {![regexp {^unmet items: ([0-9]+) } [lindex $lines 0] -> n]} { fail "no header line: [lindex $lines 0]" }
    set rows {}; set section ""; set unmet 0
    foreach l [lrange $lines 2 end] {
        if {[regexp {^== (.*) \(([0-9]+)\)$} $l -> section count]} continue
        if {$section eq ""} { fail "a row before any section: $l" }
        set f [split [string map {" | " \x01} $l] \x01]
        if {[llength $f] < 4} { fail "a row without id, item, state and reason: $l" }
        lassign $f id item state
        lappend rows [list $section $id $item $state [join [lrange $f 3 end] " | "]]
        if {$state ne "met"} { incr unmet }
    }
    if {$n != $unmet} { fail "header says $n items, $unmet rows printed with a state other than met:\n$out" }
    # The second line counts each state over every section, CI rows included.
    foreach {label state} [list "not built" "not built" "not met in this build" "not met" $::NOTRUN $::NOTRUN "listed misses (fault tests that failed)" "listed miss"] {
        if {![regexp "(^|; )[string map {( \\( ) \\)} $label]: (\[0-9\]+)" [lindex $lines 1] -> - c]} { fail "the count line has no '$label': [lindex $lines 1]" }
        set got [llength [lsearch -all -index 3 -exact $rows $state]]
        if {$c != $got} { fail "the count line says $label: $c, $got rows printed with state '$state'" }
    }
    return $rows
}

# The row printed for ID as {section id item state reason}, or "".
proc item {rows id} {
    foreach r $rows { if {[lindex $r 1] eq $id} { return $r } }
    return ""
}
proc state_of {rows id} { return [lindex [item $rows $id] 3] }

# Fails unless row ID is printed in SECTION with STATE and a reason matching PATTERN (a glob).
proc expect_row {rows id section state {pattern *}} {
    set r [item $rows $id]
    if {$r eq ""} { fail "row $id is not printed" }
    lassign $r s - - st why
    if {$s ne $section || $st ne $state} { fail "row $id printed in section '$s' with state '$st', expected '$section' / '$state': $why" }
    if {![string match $pattern $why]} { fail "row $id: reason '$why' does not match '$pattern'" }
}

proc not_built_ids {} {
    set ids {}
    foreach r $::inventory { if {[dict get $r status] ne "built" && [dict get $r kind] ne "ci"} { lappend ids [dict get $r id] } }
    return $ids
}

gate "every row not built is printed with its reason, and nothing else is unmet when every gate is met" {
    set d [met_build notbuilt]
    set rows [unmet $d]
    set ids [not_built_ids]
    if {![llength $ids]} { fail "the inventory has no row that is not built: nothing to check" }
    foreach r $::inventory {
        if {[dict get $r status] eq "built" || [dict get $r kind] eq "ci"} continue
        expect_row $rows [dict get $r id] "not built" "not built" [expr {[dict get $r reason] eq "" ? "*" : [dict get $r reason]}]
    }
    foreach r $rows {
        lassign $r s id - st
        if {$s ne "not built" && $s ne "CI rows, shown with their figures whether met or not"} { fail "with every gate met, row $id is printed in section '$s' ($st)" }
    }
}

fault "a built row whose gate result is missing is listed as not met, not run" {
    if {![llength $::built_gates]} { fail "no built row names a gate" }
    set g [lindex $::built_gates 0]
    set d [met_build missing]
    file delete $d/build/results/$g.pass
    set rows [unmet $d]
    set hit 0
    foreach r $::inventory {
        if {[dict get $r kind] eq "ci"} continue
        set id [dict get $r id]
        if {[dict get $r status] eq "built" && $g in [dict get $r gates]} {
            incr hit
            expect_row $rows $id "not met in this build" "not met" "*gate $g was not run in this build*"
        } elseif {[dict get $r status] eq "built" && [item $rows $id] ne ""} { fail "row $id listed although its gates passed: [item $rows $id]" }
    }
    if {!$hit} { fail "no built row names gate $g" }
}

fault "a built row whose gate failed is listed with the failure's reason" {
    set g [lindex $::built_gates end]
    set d [met_build failed]
    file delete $d/build/results/$g.pass
    tl::write_file $d/build/results/$g.fail "planted failure reason\n"
    set rows [unmet $d]
    set hit 0
    foreach r $rows {
        if {[string first "gate $g did not pass in this build: planted failure reason" [lindex $r 4]] >= 0} {
            incr hit
            if {[lindex $r 0] ne "not met in this build"} { fail "the failed gate is listed in section '[lindex $r 0]'" }
        }
    }
    if {!$hit} { fail "the failed gate $g is not listed with its reason" }
}

fault "a listed miss from build/tests/misses.txt appears in its own section" {
    set d [met_build miss]
    tl::write_file $d/build/tests/misses.txt "test_planted: damage.spacing planted -- not caught by the planted check\n"
    set rows [unmet $d]
    set r [item $rows miss]
    if {$r ne [list "listed misses (fault tests that failed)" miss "test_planted: damage.spacing planted" "listed miss" "not caught by the planted check"]} {
        fail "the listed miss is not printed as expected: '$r'"
    }
}

fault "after make (no test run), the rows gated by the tests are not run in this build, apart from not built and not met" {
    if {![llength $::tests_rows]} { fail "no built row is gated by tests" }
    set d [met_build aftermake]
    # What `make` leaves: every step gate passed, no result of a test run, no listed miss.
    file delete $d/build/results/tests.pass
    file delete $d/build/tests/test_planted.results
    set rows [unmet $d]
    foreach t $::tests_rows { expect_row $rows $t $::NOTRUN $::NOTRUN }
    foreach r $rows {
        lassign $r s id - st
        if {$st eq "not met" && $id ni [ci_ids]} { fail "row $id counted as not met after make: [lindex $r 4]" }
    }
    # The same build with one step gate failed: that row is not met, the test rows stay not run.
    set g [lindex $::built_gates 0]
    file delete $d/build/results/$g.pass
    tl::write_file $d/build/results/$g.fail "planted\n"
    set rows [unmet $d]
    foreach t $::tests_rows { expect_row $rows $t $::NOTRUN $::NOTRUN }
    set failed [lmap r $rows { if {[lindex $r 3] ne "not met" || [lindex $r 1] in [ci_ids]} continue; lindex $r 1 }]
    if {![llength $failed]} { fail "the failed gate $g made no row not met" }
    foreach id $failed { if {$id in $::tests_rows} { fail "row $id counted as not met instead of not run" } }
}

fault "rows gated by the test run are not met when the run failed or their fault test failed or is missing" {
    if {![llength $::tests_rows]} { fail "no built row is gated by tests" }
    set id [lindex $::tests_rows 0]
    set d [met_build testsrun]
    file delete $d/build/results/tests.pass
    tl::write_file $d/build/results/tests.fail "tests/run.tcl exited 1\n"
    set rows [unmet $d]
    foreach t $::tests_rows { expect_row $rows $t "not met in this build" "not met" "*the test run did not pass*" }
    set d [met_build faultfailed]
    set lines [planted_lines [dict create $id fail]]
    tl::write_file $d/build/tests/test_planted.results "[join $lines \n]\n"
    set rows [unmet $d]
    expect_row $rows $id "not met in this build" "not met" "*fault test did not pass*"
    foreach t [lrange $::tests_rows 1 end] { if {[item $rows $t] ne ""} { fail "row $t listed although its fault test passed" } }
    set d [met_build unnamed]
    file delete $d/build/tests/test_planted.results
    expect_row [unmet $d] $id "not met in this build" "not met" "*no fault test named*"
}

# A row of each per-cell rule: one cell's case missing, or failing, while every other cell's passes, for the
# first and the last cell the rule judges; the row is not met and names that cell alone.
foreach rule $per_cell_rules {
fault "a row gated by $rule is not met when one cell has no case of it, or its case failed, naming that cell" {
    # The body runs at the global level, where the loop's $rule is the rule of this case.
    set ids [lmap {i g} $::rule_of { if {$g ne $rule} continue; set i }]
    if {![llength $ids]} { fail "no built row is gated by $rule" }
    set cells [pins_cells $rule]
    if {![llength $cells]} { fail "the pins table has no cell that $rule judges" }
    set id [lindex $ids 0]
    set d [met_build eachcell_${rule}_all]
    if {[item [unmet $d] $id] ne ""} { fail "row $id listed although every cell has its case: [item [unmet $d] $id]" }
    foreach c [list [lindex $cells 0] [lindex $cells end]] {
        set d [met_build eachcell_skip_${rule}_$c]
        tl::write_file $d/build/tests/test_planted.results "[join [planted_lines {} [list "$id $c"]] \n]\n"
        set rows [unmet $d]
        expect_row $rows $id "not met in this build" "not met" "*no fault test named with '$id' for cell(s) $c"
        foreach t $::each_cell_rows { if {$t ne $id && [item $rows $t] ne ""} { fail "row $t listed although every cell has its case" } }
        set d [met_build eachcell_fail_${rule}_$c]
        tl::write_file $d/build/tests/test_planted.results "[join [planted_lines [dict create "$id $c" fail]] \n]\n"
        expect_row [unmet $d] $id "not met in this build" "not met" "*fault test did not pass: test_planted: $id: $c: planted case"
    }
    # The pins table without a cell the rule judges (only those it does not): a rule over an empty set.
    set others [lmap c [pins_cells] { if {$c in $cells} continue; set c }]
    if {[llength $others]} {
        set d [met_build eachcell_none_$rule]
        set text [tl::read_file $d/spec.md]
        set lines [split $text \n]
        lassign [tl::table_span $lines pins] first end
        set kept [lmap l [lrange $lines $first [expr {$end - 1}]] { if {[string trim [lindex [split $l |] 1]] in $cells} continue; set l }]
        tl::write_file $d/spec.md [tl::set_table $text pins $kept]
        expect_row [unmet $d] $id "not met in this build" "not met" "*the pins table has no cell the rule $rule judges*"
    }
}
}

gate "the inventory carries the CI rows of the scope, and the list shows each with its figures" {
    foreach id {ci.order ci.wall_time ci.tests_layout} {
        if {$id ni [ci_ids]} { fail "the inventory has no row $id of kind ci" }
    }
    set d [met_build cishown]
    set rows [unmet $d]
    set limit [wall_limit_min]
    set s [expr {int($limit * 60) - 60}]
    expect_row $rows ci.wall_time "CI rows, shown with their figures whether met or not" met \
        "*make test took [format %.1f [expr {$s / 60.0}]] min ($s s) on this machine, 8 cores, commit abc1234*limit $limit min (ci_wall_time_max_min)*"
    expect_row $rows ci.tests_layout "CI rows, shown with their figures whether met or not" met "*tests/cases/: 1 file(s); tests/fixtures/: 1 fixture(s), 1 listed*"
    expect_row $rows ci.order "CI rows, shown with their figures whether met or not" "not built" "*Not built:*"
}

# The wall time: this build's figure and the recorded runs, each just inside and just past the limit.
fault "ci.wall_time: this build's make test just past the limit is not met, at the limit and just inside it is met" {
    set limit_s [expr {int([wall_limit_min] * 60)}]
    foreach {s want} [list [expr {$limit_s + 1}] "not met" $limit_s met [expr {$limit_s - 1}] met] {
        set d [met_build wall$s $s]
        set rows [unmet $d]
        if {[state_of $rows ci.wall_time] ne $want} { fail "make test of $s s (limit $limit_s s): state '[state_of $rows ci.wall_time]', expected '$want'" }
        if {$want ne "met" && ![string match "*over the limit*" [lindex [item $rows ci.wall_time] 4]]} { fail "no reason given: [item $rows ci.wall_time]" }
    }
}

fault "ci.wall_time: one recorded run just past the limit is not met while this build and the other run are inside, in both orders" {
    set limit_s [expr {int([wall_limit_min] * 60)}]
    set inside "| a | 8 | make test | abc1234 | [expr {$limit_s - 1}] | planted |"
    set past "| b | 2 | taskset -c 0,1 make test | abc1234 | [expr {$limit_s + 1}] | planted |"
    foreach {name order} [list inside_first [list $inside $past] past_first [list $past $inside]] {
        set d [met_build runs_$name]
        set_runs $d $order
        set rows [unmet $d]
        expect_row $rows ci.wall_time "CI rows, shown with their figures whether met or not" "not met" \
            "*recorded run b: * ([expr {$limit_s + 1}] s) on 2 cores, `taskset -c 0,1 make test`, commit abc1234, over the limit*"
    }
    # Both inside: met, and the 2-core figure is shown.
    set d [met_build runs_inside]
    set_runs $d [list $inside [string map [list [expr {$limit_s + 1}] $limit_s] $past]]
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" met "*on 2 cores*"
    # This build just past while every recorded run is inside.
    set d [met_build runs_build_past [expr {$limit_s + 1}]]
    set_runs $d [list $inside]
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*this build: make test took*over the limit*"
}

fault "ci.wall_time: no figure, a figure of make (not make test), a garbled figure or a missing limit is never met" {
    set d [met_build wall_missing]
    file delete $d/build/wall_time.txt
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" $::NOTRUN "*no figure*"
    set d [met_build wall_all]
    write_wall $d all 100
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" $::NOTRUN "*ran `make all`*"
    set d [met_build wall_garbled]
    tl::write_file $d/build/wall_time.txt "target test\nseconds twelve\ncores 8\ncommit abc\n"
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*not a count of seconds*"
    set d [met_build wall_noseconds]
    tl::write_file $d/build/wall_time.txt "target test\ncores 8\ncommit abc\n"
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*no line 'seconds'*"
    set d [met_build wall_unparsed]
    tl::write_file $d/build/wall_time.txt "target test\nseconds 10\ncores 8\ncommit abc\n!!! garbage\n"
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*unparsed line*"
    set d [met_build wall_nolimit]
    set text [tl::read_file $d/spec.md]
    set text [regsub -line {^\| ci_wall_time_max_min \|.*\n} $text ""]
    tl::write_file $d/spec.md $text
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*cannot read the limit*"
    set d [met_build runs_garbled]
    set_runs $d [list "| a | 2 | make test | abc | soon | planted |"]
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*not a count of seconds*"
}

fault "ci.tests_layout: an unlisted fixture, a listed file that is missing, no fixture, no case or no README is not met" {
    set d [met_build fix_unlisted]
    tl::write_file $d/root/tests/fixtures/sub/other.log "captured\n"
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*tests/fixtures/sub/other.log is not listed*"
    set d [met_build fix_missing]
    file delete $d/root/tests/fixtures/tool.out
    tl::write_file $d/root/tests/fixtures/kept.out "captured\n"
    tl::write_file $d/root/tests/fixtures/README.md "| file | origin |\n|---|---|\n| `tool.out` | planted |\n| `kept.out` | planted |\n"
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*lists tool.out, which is not in tests/fixtures/*"
    set d [met_build fix_none]
    file delete $d/root/tests/fixtures/tool.out
    tl::write_file $d/root/tests/fixtures/README.md "| file | origin |\n|---|---|\n"
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*holds no fixture*"
    set d [met_build fix_noorigin]
    tl::write_file $d/root/tests/fixtures/README.md "| file | origin |\n|---|---|\n| `tool.out` | |\n"
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*no origin for tool.out*"
    set d [met_build fix_nocases]
    file delete $d/root/tests/cases/input.txt
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*tests/cases/ holds no file*"
    set d [met_build fix_noreadme]
    file delete $d/root/tests/fixtures/README.md
    expect_row [unmet $d] ci.tests_layout "CI rows, shown with their figures whether met or not" "not met" "*README.md is missing*"
}

gate "ci.tests_layout is met on the repository's own tests/cases/ and tests/fixtures/" {
    # unmet.tcl judges the repository's tests/ folders (-root); the expected count of fixtures is found here
    # with find (every file under tests/fixtures/ but its README.md).
    set fixtures [lsearch -all -inline -not -exact [split [string trim [exec find $::tl::root/tests/fixtures -type f]] \n] \
        $::tl::root/tests/fixtures/README.md]
    if {![llength $fixtures]} { fail "tests/fixtures/ holds no fixture" }
    set n [llength $fixtures]
    set d [met_build repo_layout]
    expect_row [unmet $d $::tl::root] ci.tests_layout "CI rows, shown with their figures whether met or not" met \
        "*tests/fixtures/: $n fixture(s), $n listed in its README.md*"
}

# The specification copy of D with the column COL removed from its ci_runs table (header, separator, rows).
proc drop_runs_column {d col} {
    set lines [split [tl::read_file $d/spec.md] \n]
    lassign [tl::table_span $lines ci_runs] first end
    set head [lmap c [lrange [split [lindex $lines [expr {$first - 2}]] |] 1 end-1] { string trim $c }]
    set i [lsearch -exact $head $col]
    if {$i < 0} { fail "the ci_runs table has no column $col to remove" }
    for {set k [expr {$first - 2}]} {$k < $end} {incr k} {
        set cells [lrange [split [lindex $lines $k] |] 1 end-1]
        lset lines $k "|[join [lreplace $cells $i $i] |]|"
    }
    tl::write_file $d/spec.md [join $lines \n]
}

fault "a ci_runs table without one of its columns makes unmet.tcl exit 2 naming the column, never a crash" {
    set missed {}
    foreach col {run cores command commit wall_s} {
        set d [met_build runs_no_$col]
        drop_runs_column $d $col
        lassign [tl::run [info nameofexecutable] $::unmet_script -spec $d/spec.md -build $d/build -root $d/root] code out
        if {$code != 2} { lappend missed "$col: exit $code ([string range $out 0 200])" } elseif {![string match "*ci_runs table has no column '$col'*" $out]} { lappend missed "$col: other reason ($out)" }
    }
    if {[llength $missed]} { fail "not caught: [join $missed {; }]" }
}

fault "ci.wall_time: an empty ci_runs table (no recorded run) is not met, with every figure of this build inside the limit" {
    set d [met_build runs_empty]
    tl::empty_table $d/spec.md ci_runs
    if {[llength [tl::first_column [tl::read_file $d/spec.md] ci_runs]]} { fail "the ci_runs table was not emptied" }
    expect_row [unmet $d] ci.wall_time "CI rows, shown with their figures whether met or not" "not met" "*ci_runs table has no row*"
}

fault "a specification that cannot be read makes unmet.tcl exit non-zero" {
    set d [tl::scratch unreadable]
    tl::expect_fail "missing spec" [info nameofexecutable] $::unmet_script -spec $d/no_such_spec.md -build $d/build
    tl::write_file $d/noinventory.md "# a spec without tables\n"
    tl::expect_fail "spec without inventory" [info nameofexecutable] $::unmet_script -spec $d/noinventory.md -build $d/build
    set text [tl::read_file $::tl::root/docs/spec.md]
    set at [string first "<!-- table: inventory -->" $text]
    if {$at < 0} { fail "the specification has no inventory table marker" }
    # Truncated in the header: the table's rows no longer match its columns.
    set cut [string first "|---" $text $at]
    tl::write_file $d/truncated.md "[string range $text 0 [expr {$cut - 1}]]| one | two |\n"
    tl::expect_fail "truncated inventory" [info nameofexecutable] $::unmet_script -spec $d/truncated.md -build $d/build
}
