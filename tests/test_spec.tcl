# The specification parses and carries the tables every step reads; the shared step infrastructure
# (flow/gate.tcl) judges what the specification names: the narrowing options' verdicts go under a scratch
# folder, unknown cell names stop a run, empty tables and short counts fail. The infrastructure is run on a
# scratch copy (flow/gate.tcl, flow/spec.tcl, docs/spec.md) with small step scripts written here; the
# expectations come from the specification's text, read here, not through flow/spec.tcl.
gate "spec tables parse" {
    foreach t {corners row pins liberty limits inventory ci_runs} { spec::table $t }
}
gate "spec limit lookup fails on a missing name" {
    if {![catch {spec::limit no_such_limit}]} { fail "a missing limit returned a value" }
}

# A scratch repository: flow/gate.tcl, flow/spec.tcl, docs/spec.md, and step scripts
#   flow/narrow.tcl   gate::opts with the narrowing option -parts, a report (gate::reports), then a pass
#                     (or a fail with -fail)
#   flow/cells.tcl    gate::cells and gate::corners, then a pass naming how many of each
#   flow/count.tcl    gate::expect_count on -got and -want, then a pass
proc infra_copy {name} {
    set d [tl::scratch $name]
    foreach f {gate.tcl spec.tcl} { file mkdir $d/flow; file copy $::tl::root/flow/$f $d/flow/ }
    file mkdir $d/docs; file copy $::tl::root/docs/spec.md $d/docs/
    set head "source \[file join \[file dirname \[info script\]\] gate.tcl\]\n"
    tl::write_file $d/flow/narrow.tcl "${head}set o \[gate::opts \$argv {parts}\]\nset fh \[open \[file join \[gate::reports narrow\] report.txt\] w\]; puts \$fh {report}; close \$fh\nif {\[dict exists \$o fail\]} { gate::fail narrow {planted failure} }\ngate::pass narrow {judged}\n"
    tl::write_file $d/flow/cells.tcl "${head}set o \[gate::opts \$argv\]\nset c \[gate::cells \$o\]\nset k \[gate::corners\]\ngate::pass cells \"\[llength \$c\] cells, \[llength \$k\] corners\"\n"
    tl::write_file $d/flow/count.tcl "${head}set o \[gate::opts \$argv\]\ngate::expect_count count things \[dict get \$o got\] \[dict get \$o want\]\ngate::pass count\n"
    return $d
}

proc step {d script args} { return [tl::run [info nameofexecutable] $d/flow/$script.tcl {*}$args] }

# Every file under DIR as a sorted list.
proc files_under {dir} {
    if {![file isdirectory $dir]} { return {} }
    return [lsort [split [string trim [exec find $dir -type f]] \n]]
}

fault "gate::opts: a narrowing option without a scratch folder stops with exit 2 and writes no result" {
    set d [infra_copy narrow_noscratch]
    lassign [step $d narrow -parts one] code out
    if {$code != 2} { fail "exit $code, expected 2:\n$out" }
    if {![string match "*-parts*narrow*-scratch*" $out] || [string first "no result written" $out] < 0} { fail "the reason is not given:\n$out" }
    if {[llength [files_under $d/build/results]]} { fail "a result was written: [files_under $d/build/results]" }
    # -cell is always a narrowing option.
    lassign [step $d narrow -cell [lindex [tl::first_column [tl::read_file $d/docs/spec.md] pins] 0]] code out
    if {$code != 2} { fail "-cell without -scratch: exit $code, expected 2:\n$out" }
    if {[llength [files_under $d/build/results]]} { fail "a result was written for -cell: [files_under $d/build/results]" }
}

gate "gate::opts: with a narrowing option the verdict, pass or fail, goes under -scratch DIR or another -build, never build/results" {
    set d [infra_copy narrow_scratch]
    tl::write_file $d/build/results/narrow.pass "from the full run\n"
    lassign [step $d narrow -parts one -scratch $d/s] code out
    if {$code != 0 || ![file exists $d/s/results/narrow.pass]} { fail "no pass under the scratch folder (exit $code):\n$out" }
    lassign [step $d narrow -parts one -scratch $d/s -fail 1] code out
    if {$code != 1 || ![file exists $d/s/results/narrow.fail] || [file exists $d/s/results/narrow.pass]} { fail "no fail under the scratch folder (exit $code):\n$out" }
    lassign [step $d narrow -parts one -build $d/other] code out
    if {$code != 0 || ![file exists $d/other/results/narrow.pass]} { fail "no pass under the other build folder (exit $code):\n$out" }
    if {[files_under $d/build/results] ne [list $d/build/results/narrow.pass] || [tl::read_file $d/build/results/narrow.pass] ne "from the full run\n"} {
        fail "build/results changed: [files_under $d/build/results]"
    }
    # Its report goes beside its verdict too, never into the product's build/reports.
    if {![file exists $d/s/reports/narrow/report.txt] || [llength [files_under $d/build/reports]]} {
        fail "the narrowed run's report is not under the scratch folder alone: [files_under $d/s/reports] / [files_under $d/build/reports]"
    }
    # Without a narrowing option the verdict is the product's.
    lassign [step $d narrow] code out
    if {$code != 0 || [tl::read_file $d/build/results/narrow.pass] ne "judged\n"} { fail "a full run did not write build/results/narrow.pass (exit $code):\n$out" }
}

fault "gate::opts: -scratch naming the product's build folder is refused with no result written" {
    set d [infra_copy narrow_build]
    foreach args [list [list -scratch $d/build] [list -parts one -scratch $d/build] [list -parts one -scratch $d/build/.]] {
        lassign [step $d narrow {*}$args] code out
        if {$code != 2} { fail "[join $args]: exit $code, expected 2:\n$out" }
        if {![string match "*is the product's build folder*" $out]} { fail "[join $args]: the reason is not given:\n$out" }
    }
    if {[llength [files_under $d/build/results]]} { fail "a result was written: [files_under $d/build/results]" }
}

fault "gate::cells: an unknown -cell name stops with exit 2, naming the known cells, and writes no result" {
    set d [infra_copy unknown]
    lassign [step $d cells -cell doesnotexist -scratch $d/s] code out
    if {$code != 2} { fail "exit $code, expected 2:\n$out" }
    if {![string match "*doesnotexist*" $out]} { fail "the unknown name is not given:\n$out" }
    foreach c [tl::first_column [tl::read_file $d/docs/spec.md] pins] { if {[string first $c $out] < 0} { fail "the known cell $c is not named:\n$out" } }
    if {[llength [concat [files_under $d/s] [files_under $d/build]]]} { fail "a result was written" }
}

gate "gate::cells and gate::corners return every cell and corner of the specification" {
    set d [infra_copy full]
    set text [tl::read_file $d/docs/spec.md]
    set want "[llength [tl::first_column $text pins]] cells, [llength [tl::first_column $text corners]] corners"
    lassign [step $d cells] code out
    if {$code != 0} { fail "exit $code:\n$out" }
    if {[tl::read_file $d/build/results/cells.pass] ne "$want\n"} { fail "judged '[tl::read_file $d/build/results/cells.pass]', the specification names '$want'" }
}

fault "gate::cells and gate::corners fail the gate when the pins or the corners table is emptied" {
    foreach {table reason} {pins "*lists no cell*" corners "*lists no corner*"} {
        set d [infra_copy empty_$table]
        tl::empty_table $d/docs/spec.md $table
        if {[llength [tl::first_column [tl::read_file $d/docs/spec.md] $table]]} { fail "the $table table was not emptied" }
        lassign [step $d cells] code out
        if {$code == 0} { fail "empty $table table: the gate passed:\n$out" }
        if {![file exists $d/build/results/cells.fail] || [file exists $d/build/results/cells.pass]} { fail "empty $table table: no fail result" }
        if {![string match $reason [tl::read_file $d/build/results/cells.fail]]} { fail "empty $table table: reason '[tl::read_file $d/build/results/cells.fail]'" }
    }
}

fault "gate::expect_count fails one item short and one item over, passes on the count the specification names" {
    set d [infra_copy count]
    set want [llength [tl::first_column [tl::read_file $d/docs/spec.md] corners]]
    foreach {got verdict} [list [expr {$want - 1}] fail [expr {$want + 1}] fail $want pass] {
        lassign [step $d count -got $got -want $want] code out
        if {($code == 0) != ($verdict eq "pass")} { fail "got $got, want $want: exit $code, expected a $verdict:\n$out" }
        if {$verdict eq "fail" && ![string match "*judged $got things, the specification names $want*" $out]} { fail "got $got: reason not given:\n$out" }
    }
}

fault "spec::cells and spec::corners raise an error on an empty table, spec::check_cells on an unknown name" {
    set d [infra_copy specprocs]
    set text [tl::read_file $d/docs/spec.md]
    tl::write_file $d/empty.md [tl::table_emptied [tl::table_emptied $text pins] corners]
    set script "source [list $d/flow/spec.tcl]; spec::set_file [list $d/empty.md]
        foreach p {spec::cells spec::corners} { if {!\[catch \$p msg\]} { puts \"\$p returned \$msg\"; exit 1 } }
        spec::set_file [list $d/docs/spec.md]
        if {!\[catch {spec::check_cells doesnotexist} msg\]} { puts {check_cells accepted doesnotexist}; exit 1 }
        puts \$msg"
    lassign [tl::run [info nameofexecutable] << $script] code out
    if {$code != 0} { fail $out }
    foreach c [tl::first_column $text pins] { if {[string first $c $out] < 0} { fail "check_cells does not name the known cell $c: $out" } }
}

gate "spec::md_table reads the first Markdown table of a text, row by row, and refuses a row of another width" {
    set text "some words\n\n| file | origin |\n|---|:-:|\n| `a.out` | captured |\n| b.txt |  |\n\nafter the table\n| x | y |\n"
    set want [list [dict create file `a.out` origin captured] [dict create file b.txt origin ""]]
    if {[set got [spec::md_table $text]] ne $want} { fail "read '$got', expected '$want'" }
    if {[spec::md_table "no table here\n"] ne ""} { fail "a text without a table gave rows" }
    if {![catch {spec::md_table "| a | b |\n|---|---|\n| 1 |\n"} msg]} { fail "a row of one cell under two columns was read" }
    if {![string match "*row has 1 cells, header has 2*" $msg]} { fail "the reason is not given: $msg" }
}
