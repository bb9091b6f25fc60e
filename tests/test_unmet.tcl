# flow/unmet.tcl, run on a scratch copy of the specification with a scratch build folder (results made
# here); the real build/results are not read or written. Expectations come from the inventory the copy holds.
set unmet_script [file join $::tl::root flow unmet.tcl]
set inventory [spec::table inventory]

# Gates named by `built` rows, without the test-run gate `tests`, and the ids of rows gated by `tests`.
set built_gates {}; set tests_rows {}
foreach r $inventory {
    if {[dict get $r status] ne "built"} continue
    foreach g [dict get $r gates] {
        if {$g eq "tests"} { lappend tests_rows [dict get $r id] } elseif {$g ni $built_gates} { lappend built_gates $g }
    }
}

# A scratch folder with a copy of the spec and a build folder where every built row is met.
proc met_build {name} {
    set d [tl::scratch $name]
    file copy $::tl::root/docs/spec.md $d/spec.md
    foreach g [concat $::built_gates tests] { tl::write_file $d/build/results/$g.pass "planted pass\n" }
    set lines {}
    foreach id $::tests_rows { lappend lines [list fault "$id: planted case" pass ""] }
    tl::write_file $d/build/tests/test_planted.results "[join $lines \n]\n"
    return $d
}

proc unmet {d} {
    lassign [tl::run [info nameofexecutable] $::unmet_script -spec $d/spec.md -build $d/build] code out
    if {$code != 0} { fail "flow/unmet.tcl exited $code:\n$out" }
    set lines [split [string trim $out] \n]
    if {![regexp {^unmet items: ([0-9]+) } [lindex $lines 0] -> n]} { fail "no header line: [lindex $lines 0]" }
    set items [lrange $lines 1 end]
    if {$n != [llength $items]} { fail "header says $n items, [llength $items] rows printed" }
    return $items
}

# The row printed for ID, or "".
proc item {items id} {
    foreach l $items { if {[string match "$id | *" $l]} { return $l } }
    return ""
}

proc not_built_ids {} {
    set ids {}
    foreach r $::inventory { if {[dict get $r status] ne "built"} { lappend ids [dict get $r id] } }
    return $ids
}

gate "every row not built is printed with its reason" {
    set d [met_build notbuilt]
    set items [unmet $d]
    set ids [not_built_ids]
    if {![llength $ids]} { fail "the inventory has no row that is not built: nothing to check" }
    foreach r $::inventory {
        if {[dict get $r status] eq "built"} continue
        set l [item $items [dict get $r id]]
        if {$l eq ""} { fail "row [dict get $r id] is not built and not printed" }
        if {[dict get $r reason] ne "" && ![string match "* | [dict get $r reason]" $l]} { fail "row printed without its reason: $l" }
    }
    if {[llength $items] != [llength $ids]} { fail "with every gate met, [llength $items] items printed, [llength $ids] rows not built" }
}

fault "a built row whose gate result is missing is listed as not run" {
    if {![llength $::built_gates]} { fail "no built row names a gate" }
    set g [lindex $::built_gates 0]
    set d [met_build missing]
    file delete $d/build/results/$g.pass
    set items [unmet $d]
    set hit 0
    foreach r $::inventory {
        set l [item $items [dict get $r id]]
        set names [expr {[dict get $r status] eq "built" && $g in [dict get $r gates]}]
        if {$names} {
            incr hit
            if {[string first "gate $g was not run in this build" $l] < 0} { fail "row [dict get $r id] not listed for missing $g: '$l'" }
        } elseif {[dict get $r status] eq "built" && $l ne ""} { fail "row [dict get $r id] listed although its gates passed: $l" }
    }
    if {!$hit} { fail "no built row names gate $g" }
}

fault "a built row whose gate failed is listed with the failure's reason" {
    set g [lindex $::built_gates end]
    set d [met_build failed]
    file delete $d/build/results/$g.pass
    tl::write_file $d/build/results/$g.fail "planted failure reason\n"
    set items [unmet $d]
    if {![regexp -line "gate $g did not pass in this build: planted failure reason" [join $items \n]]} {
        fail "the failed gate $g is not listed with its reason:\n[join $items \n]"
    }
}

fault "a listed miss from build/tests/misses.txt appears" {
    set d [met_build miss]
    tl::write_file $d/build/tests/misses.txt "test_planted: damage.spacing planted -- not caught by the planted check\n"
    set items [unmet $d]
    if {[item $items miss] ne "miss | test_planted: damage.spacing planted | listed miss: not caught by the planted check"} {
        fail "the listed miss is not printed as expected:\n[join $items \n]"
    }
}

fault "rows gated by the test run are listed when the run did not pass or their fault test failed" {
    if {![llength $::tests_rows]} { fail "no built row is gated by tests" }
    set id [lindex $::tests_rows 0]
    set d [met_build testsrun]
    file delete $d/build/results/tests.pass
    tl::write_file $d/build/results/tests.fail "tests/run.tcl exited 1\n"
    foreach t $::tests_rows {
        if {[string first "the test run did not pass" [item [unmet $d] $t]] < 0} { fail "row $t not listed after a failed test run" }
    }
    set d [met_build faultfailed]
    set lines {}
    foreach t $::tests_rows { lappend lines [list fault "$t: planted case" [expr {$t eq $id ? "fail" : "pass"}] "planted"] }
    tl::write_file $d/build/tests/test_planted.results "[join $lines \n]\n"
    set items [unmet $d]
    if {[string first "fault test did not pass" [item $items $id]] < 0} { fail "row $id not listed after its fault test failed" }
    foreach t [lrange $::tests_rows 1 end] { if {[item $items $t] ne ""} { fail "row $t listed although its fault test passed" } }
    set d [met_build unnamed]
    file delete $d/build/tests/test_planted.results
    if {[string first "no fault test named" [item [unmet $d] $id]] < 0} { fail "row $id not listed without a fault test named with it" }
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
