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

# ---- three-state rows of made-up specifications (flow/spec.tcl's accessors, in a child interpreter) ----

# The specification's own text with the rows of each table of ROWS ({table {row line ...} ...}) replaced,
# written to a scratch file NAME; returns its path.
proc made_up_spec {name rows} {
    set text [tl::read_file [file join $::tl::root docs spec.md]]
    foreach {table lines} $rows { set text [tl::set_table $text $table $lines] }
    set d [tl::scratch $name]
    tl::write_file $d/spec.md $text
    return $d/spec.md
}
# {code result} of SCRIPT run in a fresh interpreter that has sourced flow/spec.tcl on the specification
# PATH (so the product's own reading of docs/spec.md is untouched).
proc spec_eval {path script} {
    set i [interp create]
    try {
        $i eval [list source [file join $::tl::root flow spec.tcl]]
        $i eval [list spec::set_file $path]
        set code [catch {$i eval $script} result]
        return [list $code $result]
    } finally {
        interp delete $i
    }
}
# SCRIPT on the specification PATH must fail with a message matching PATTERN (a glob).
proc spec_must_fail {path script pattern} {
    lassign [spec_eval $path $script] code msg
    if {!$code} { fail "'$script' returned '$msg', an error was expected" }
    if {![string match $pattern $msg]} { fail "'$script' failed for another reason: $msg" }
}
proc spec_must_pass {path script} {
    lassign [spec_eval $path $script] code msg
    if {$code} { fail "'$script' failed: $msg" }
    return $msg
}
# Made-up three-state cells of one pins table: t_einv_a and t_einv_b alike; t_einv_c with the other
# input as its three_state; t_einv_out naming its output, t_einv_q a word that is no port.
set ts_pins {
    "| t_mux | X A0 A1 S VDD VSS | X = S ? A1 : A0 | - |"
    "| t_einv_a | Z A TE_B VDD VSS | Z = !A | TE_B |"
    "| t_einv_b | Z A TE_B VDD VSS | Z = !A | TE_B |"
    "| t_einv_c | Z A TE_B VDD VSS | Z = !A | A |"
    "| t_einv_out | Z A TE_B VDD VSS | Z = !A | Z |"
    "| t_einv_q | Z A TE_B VDD VSS | Z = !A | EN |"
    "| t_einv_supply | Z A TE_B VDD VSS | Z = !A | VDD |"
}

gate "spec::beside_cells and spec::cell_row: a kit cell beside two cells of the same three_state input takes it" {
    set f [made_up_spec beside_ts_same [list pins $::ts_pins kit_cells {"| k_einvn | t_einv_a t_einv_b | same | built |"}]]
    set b [spec_must_pass $f {spec::beside_cells k_einvn "t_einv_a t_einv_b"}]
    if {$b ne {t_einv_a t_einv_b}} { fail "beside '$b'" }
    set r [spec_must_pass $f {spec::cell_row k_einvn}]
    if {[dict get $r three_state] ne "TE_B" || [dict get $r function] ne "Z = !A" || [dict get $r kind] ne "kit"} { fail "row $r" }
}
fault "spec::beside_cells: a kit cell set beside two cells whose three_state inputs differ fails, naming both and their inputs" {
    foreach {pair pattern} {
        "t_einv_a t_einv_c" "kit cell k_einvn is set beside t_einv_a and t_einv_c, whose three_state inputs differ: 'TE_B', 'A'"
        "t_einv_c t_einv_a" "kit cell k_einvn is set beside t_einv_c and t_einv_a, whose three_state inputs differ: 'A', 'TE_B'"
    } {
        set f [made_up_spec beside_ts_differ [list pins $::ts_pins kit_cells [list "| k_einvn | $pair | same | built |"]]]
        spec_must_fail $f [list spec::beside_cells k_einvn $pair] $pattern
        spec_must_fail $f {spec::cell_row k_einvn} $pattern
    }
    # A cell that always drives beside a three-state one: '-' against 'TE_B'.
    set f [made_up_spec beside_ts_dash [list pins [list "| t_inv | Z A TE_B VDD VSS | Z = !A | - |" {*}$::ts_pins] kit_cells {"| k_einvn | t_einv_a t_inv | same | built |"}]]
    spec_must_fail $f {spec::cell_row k_einvn} "*whose three_state inputs differ: 'TE_B', '-'"
}
fault "spec::cell_row: a kit cell whose function column is empty fails, naming the cell and the column" {
    set f [made_up_spec kit_function_empty [list pins $::ts_pins kit_cells {"| k_einvn | t_einv_a |  | built |" "| k_ebufn | t_einv_a | Z = A | built |"}]]
    spec_must_fail $f {spec::cell_row k_einvn} "kit cell k_einvn: its function column in the spec's kit_cells table is empty*"
    spec_must_fail $f {spec::cell_function k_einvn} "kit cell k_einvn: its function column*is empty*"
    # The kit cell beside it with a function of its own reads.
    set r [spec_must_pass $f {spec::cell_row k_ebufn}]
    if {[dict get $r function] ne "Z = A" || [dict get $r three_state] ne "TE_B"} { fail "k_ebufn row $r" }
}
fault "spec::cell_function: a three_state that is not one of the cell's inputs (its output, a supply, no port) fails, naming it and the inputs" {
    set f [made_up_spec three_state_not_input [list pins $::ts_pins]]
    foreach c {t_einv_out t_einv_q t_einv_supply} ts {Z EN VDD} {
        spec_must_fail $f [list spec::cell_function $c] "cell $c: three_state '$ts' is not one of its inputs (A TE_B)"
    }
    # Either input may be the three_state one; a cell that always drives has none.
    foreach c {t_einv_a t_einv_c t_mux} ts {TE_B A ""} {
        set r [spec_must_pass $f [list spec::cell_function $c]]
        if {[dict get $r three_state] ne $ts} { fail "$c: three_state '[dict get $r three_state]', want '$ts'" }
    }
}

# spec::release_frac: the three_state table's row release_frac, strictly between 0 and 1. The value as
# written is returned; the row missing, not a number, at or past either end fails, naming the row.
proc release_frac_spec {name value} {
    set text [tl::read_file [file join $::tl::root docs spec.md]]
    if {$value eq "none"} {
        set n [regsub -line {^\| release_frac \|[^\n]*\n} $text "" text]
    } else {
        set n [regsub -line {^(\| release_frac \|) [^|]* \|} $text "\\1 $value |" text]
    }
    if {$n != 1} { error "no release_frac row to edit" }
    set d [tl::scratch $name]
    tl::write_file $d/spec.md $text
    return $d/spec.md
}
gate "spec::release_frac returns the specification's release_frac, and values just inside 0 and 1" {
    set text [tl::read_file [file join $::tl::root docs spec.md]]
    if {![regexp -line {^\| release_frac \| *([^| ]+) *\|} $text -> want]} { fail "the specification has no release_frac row" }
    set got [spec::release_frac]
    if {$got != $want} { fail "release_frac $got, the specification writes $want" }
    foreach v {1e-6 0.5 0.999999} {
        set got [spec_must_pass [release_frac_spec release_frac_ok $v] spec::release_frac]
        if {$got != $v} { fail "release_frac $v in the copy: returned $got" }
    }
}
fault "spec::release_frac fails with the row missing, empty, not a number, at 0 or 1, or past either" {
    set f [release_frac_spec release_frac_missing none]
    spec_must_fail $f spec::release_frac "*table 'three_state' has no row 'release_frac'*"
    foreach v {"" nokit 0.1x 0 0.0 -1e-6 1 1.0 1.000001 2} {
        set f [release_frac_spec release_frac_bad $v]
        spec_must_fail $f spec::release_frac "spec three_state release_frac: '$v' is not a fraction between 0 and 1"
    }
}
