# Views gate (flow/views.tcl) and the independent re-simulation (flow/resim.tcl): the product passes;
# damaged copies of the committed views and of the Liberty fail, each for its own reason; every kind of
# Liberty entry the specification names, deleted, repeated or joined by an extra one, fails naming it;
# values just inside each limit pass and just past it fail, on each side; emptied spec tables fail; an
# option that narrows the check never writes the product's verdict.
# ngspice runs through the tests' memo (tl::ngspice_memo in tests/lib.tcl): most cases re-simulate the
# same extracted netlists against edited Liberty copies, so the first run of each deck simulates and a
# later run of the same deck (same text, same netlist text) reads the log the first one wrote. Every run
# of flow/views.tcl and flow/resim.tcl still judges its whole input; a case whose edit changes a deck (a
# planted patch of the re-simulation's code, another netlist) simulates again. The first case below shows
# the memo's hits and misses on a deck of its own.
source [file join $::tl::root flow liberty.tcl]
set memo [tl::ngspice_memo]

set cells [spec::cells]
set cell [lindex $cells 0]
set corners [spec::corners]
set typ [lindex $corners 0]
set libnames [lmap c $corners {liberty::library_name $c}]
set typlib [lindex $libnames 0].lib
set slowlib [lindex $libnames 1].lib
set tclsh [info nameofexecutable]

# A build folder holding copies of the regenerated products the gate reads (so the tests never touch
# build/results/views.*): build/lib views and each cell's LEF and extracted netlist.
set vb [tl::scratch views_build]
file mkdir $vb/lib
foreach f [glob -directory [file join $::tl::build lib] *.lib *.v] { file copy $f $vb/lib/ }
foreach c $cells {
    file mkdir $vb/cells/$c
    foreach ext {lef pex.spice} { file copy [file join $::tl::build cells $c $c.$ext] $vb/cells/$c/ }
}

# A build folder NAME with copies of what $::vb holds (build/lib views, each cell's LEF and extracted netlist).
proc views_build_copy {name} {
    set b [tl::scratch $name]
    file copy -force $::vb/lib $b/lib
    foreach c $::cells { file mkdir $b/cells/$c; foreach f [glob $::vb/cells/$c/*] { file copy $f $b/cells/$c/ } }
    return $b
}

# A copy of the committed views in a scratch folder.
proc committed_copy {name} {
    set d [tl::scratch $name]
    foreach f [glob -directory [file join $::tl::root lib] *] { file copy $f $d/ }
    return $d
}
proc views_on {committed} {
    return [list $::tclsh [file join $::tl::root flow views.tcl] -build $::vb -committed $committed]
}
proc resim_on {lib {corner ""}} {
    if {$corner eq ""} { set corner $::typ }
    set r [file join [file dirname $lib] resim_report.txt]
    return [list $::tclsh [file join $::tl::root flow resim.tcl] -cell $::cell -corner $corner -lib $lib -build $::vb -report $r]
}
# The re-simulation's check of the entries alone (nothing simulated) on the whole library LIB.
proc resim_entries_on {lib {corner ""}} {
    if {$corner eq ""} { set corner $::typ }
    set r [file join [file dirname $lib] resim_entries_report.txt]
    return [list $::tclsh [file join $::tl::root flow resim.tcl] -entries-only -corner $corner -lib $lib -build $::vb -report $r]
}
# Runs a command that must fail with exit code 1 and print PATTERN (a regexp); returns its output.
proc expect_fail_with {what pattern args} {
    lassign [tl::run {*}$args] code out
    if {$code != 1} { fail "$what: exit code $code, want 1:\n[string range $out end-1500 end]" }
    if {![regexp -- $pattern $out]} { fail "$what: the output does not match '$pattern':\n[string range $out end-1500 end]" }
    return $out
}

# ---- editing Liberty text ----

# {start end} of the whole timing group from PIN with `when` WHEN, header to closing brace and newline.
proc group_span {text pin when} {
    lassign [timing_group $text $pin $when] o c
    set s [string last "timing ()" $text $o]
    set s [expr {[string last "\n" $text $s] + 1}]
    return [list $s [expr {[string first "\n" $text $c]}]]
}
# {start end} of the block (header line to closing brace and newline) whose head matches RE after FROM.
proc block_span {text re {from 0}} {
    lassign [block_at $text $re $from] s o c
    set s [expr {[string last "\n" $text $s] + 1}]
    return [list $s [string first "\n" $text $c]]
}
proc cut {text span} { string replace $text {*}$span "" }
proc twice {text span} { set piece [string range $text {*}$span]; string replace $text {*}$span "$piece$piece" }
# The text of SPAN put again right after it, edited by SCRIPT (on $piece).
proc again_as {text span script} {
    set piece [string range $text {*}$span]
    set new [apply [list piece $script] $piece]
    if {$new eq $piece} { error "the edit of the copy changed nothing" }
    string replace $text {*}$span "$piece$new"
}
# {start end} of the line holding the simple attribute NAME inside the block whose head matches RE.
proc line_span {text re name} {
    lassign [block_at $text $re] s o c
    if {![regexp -indices -start $o "\n\[ \]*$name : \[^;\]+;" $text m] || [lindex $m 0] > $c} { error "no $name in $re" }
    return [list [expr {[lindex $m 0] + 1}] [lindex $m 1]]
}
# {start end} of the line of simple attribute NAME in the timing group from PIN with `when` WHEN.
proc group_line_span {text pin when name} {
    lassign [timing_group $text $pin $when] o c
    if {![regexp -indices -start $o "\n\[ \]*$name : \[^;\]+;" $text m] || [lindex $m 0] > $c} { error "no $name in the group from $pin" }
    return [list [expr {[lindex $m 0] + 1}] [lindex $m 1]]
}
# {start end} of the line of library attribute NAME (at the library's own level, before the first cell).
proc lib_line_span {text name} {
    if {![regexp -indices "\n  $name : \[^;\]+;" $text m]} { error "no library attribute $name" }
    return [list [expr {[lindex $m 0] + 1}] [lindex $m 1]]
}
proc line_cut {text span} { string replace $text [lindex $span 0] [expr {[lindex $span 1] + 1}] "" }
proc line_twice {text span} { set l [string range $text {*}$span]; string replace $text {*}$span "$l\n$l" }
# Leakage group of state WHEN, the first at or after FROM: {start end}, header line to closing brace and
# newline.
proc leak_group_span {text when {from 0}} {
    if {![regexp -indices -start $from "\n *leakage_power \\(\\) \\{\\s*value : \[^;\]+;\\s*when : \"[string map {! \\! & \\&} $when]\";\\s*\\}\n" $text m]} { error "no leakage group when $when" }
    return [list [expr {[lindex $m 0] + 1}] [lindex $m 1]]
}

# {start open close} of the first brace block whose head matches RE at or after FROM.
proc block_at {text re {from 0}} { return [tl::brace_block $text $re $from] }
# {open close} of the timing group from PIN with `when` WHEN ("" for none).
proc timing_group {text pin {when ""}} {
    set from 0
    while {![catch {block_at $text {timing\s*\(\s*\)\s*\{} $from} r]} {
        lassign $r s o c
        set body [string range $text $o $c]
        set w ""; regexp {\n\s*when : "([^"]+)"} $body -> w
        if {[regexp "related_pin : \"$pin\"" $body] && [string map {" " ""} $w] eq [string map {" " ""} $when]} { return [list $o $c] }
        set from [expr {$c + 1}]
    }
    error "no timing group from $pin with when '$when'"
}
# Index spans of the quoted rows of table KIND in that group.
proc row_spans {text pin when kind} {
    lassign [timing_group $text $pin $when] go gc
    lassign [block_at $text "\\m$kind\\s*\\(" $go] s o c
    if {$o > $gc} { error "no $kind in the group" }
    set v [string first "values" $text $o]
    set out {}
    foreach m [regexp -all -inline -indices -start $v {"[^"]*"} $text] { if {[lindex $m 0] < $c} { lappend out $m } }
    return $out
}
proc get_rows {text pin when kind} {
    return [lmap m [row_spans $text $pin $when $kind] {split [string map {{"} {} { } {}} [string range $text {*}$m]] ,}]
}
proc set_rows {text pin when kind rows} {
    set spans [row_spans $text $pin $when $kind]
    foreach m [lreverse $spans] r [lreverse $rows] {
        set text [string replace $text {*}$m "\"[join [lmap x $r {format %.9g $x}] {, }]\""]
    }
    return $text
}
# Rows with column J (or every entry when J is "") multiplied by F.
proc scale_rows {rows f {j ""}} {
    lmap r $rows {
        set k -1
        lmap x $r { incr k; expr {($j eq "" || $k == $j) ? $x * $f : $x} }
    }
}
# Replaces the value of simple attribute NAME inside the block whose head matches RE.
proc set_attr_in {text re name script} {
    lassign [block_at $text $re] s o c
    if {![regexp -indices -start $o "\\m$name : (\[^;\]+);" $text all v] || [lindex $v 0] > $c} { error "no $name in $re" }
    set old [string range $text {*}$v]
    return [string replace $text {*}$v [apply [list x $script] $old]]
}
proc leak_span {text when} {
    if {![regexp -indices "value : (\[^;\]+);\\s*when : \"[string map {! \\! & \\&} $when]\";" $text all v]} { error "no leakage when $when" }
    return $v
}
proc swap_leakage {text w1 w2} {
    set a [leak_span $text $w1]; set b [leak_span $text $w2]
    set va [string range $text {*}$a]; set vb [string range $text {*}$b]
    # Replace the later span first so the earlier one keeps its place.
    if {[lindex $a 0] > [lindex $b 0]} {
        set text [string replace $text {*}$a $vb]; set text [string replace $text {*}[leak_span $text $w2] $va]
    } else {
        set text [string replace $text {*}$b $va]; set text [string replace $text {*}[leak_span $text $w1] $vb]
    }
    return $text
}
proc edit {path script} {
    set t [tl::read_file $path]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { error "the edit changed nothing in $path" }
    tl::write_file $path $t2
}

# The least and greatest leakage states of the first cell's group ($::cell) in the Liberty PATH.
proc leak_extremes {path} {
    set vals {}
    set text [tl::read_file $path]
    lassign [block_at $text "\n *cell \\($::cell\\) *\\\{"] s o e
    foreach {- v w} [regexp -all -inline {value : ([^;]+);\s*when : "([^"]+)";} [string range $text $o $e]] { lappend vals [list $w $v] }
    set s [lsort -real -index 1 $vals]
    return [list [lindex $s 0 0] [lindex $s end 0]]
}

# ---- the tests' ngspice memo ----

gate "ngspice memo (the tests' stand-in): the same deck and netlist text give the first run's log without a second run, in any folder; a changed netlist or deck simulates again" {
    if {$::memo eq ""} { fail "no ngspice memo: ngspice is not on PATH" }
    set runs [file join $::memo runs.txt]
    # One call of the stand-in in folder DIR: {what log}, WHAT its runs.txt line's first word (run, hit).
    proc memo_call {dir} {
        set before [expr {[file exists $::memo/runs.txt] ? [llength [split [string trim [tl::read_file $::memo/runs.txt]] \n]] : 0}]
        file delete [file join $dir divider.log]
        set here [pwd]; cd $dir
        try { lassign [tl::run ngspice -b divider.sp -o divider.log] code out } finally { cd $here }
        if {$code != 0} { error "ngspice exited $code: $out" }
        set lines [split [string trim [tl::read_file $::memo/runs.txt]] \n]
        if {[llength $lines] != $before + 1} { error "the stand-in wrote [expr {[llength $lines] - $before}] lines to runs.txt, want 1" }
        if {![regexp {v\(b\) = ([-+.0-9eE]+)} [tl::read_file [file join $dir divider.log]] -> vb]} { error "no v(b) in the log of $dir" }
        return [list [lindex $lines end 0] $vb]
    }
    proc memo_case {dir r2} {
        file mkdir $dir
        tl::write_file [file join $dir divider.sp] "* divider\nv1 a 0 1\n.include [file join $dir r2.spice]\nr1 a b 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
        tl::write_file [file join $dir r2.spice] "r2 b 0 $r2\n"
    }
    set d [tl::scratch memo_case]
    memo_case $d/one 1k
    lassign [memo_call $d/one] what v
    if {$what ne "run" || abs($v - 0.5) > 1e-6} { fail "first call: $what, v(b) $v; want run, 0.5" }
    lassign [memo_call $d/one] what v
    if {$what ne "hit" || abs($v - 0.5) > 1e-6} { fail "same deck again: $what, v(b) $v; want hit, 0.5" }
    memo_case $d/two 1k
    lassign [memo_call $d/two] what v
    if {$what ne "hit" || abs($v - 0.5) > 1e-6} { fail "the same deck and netlist in another folder: $what, v(b) $v; want hit, 0.5" }
    memo_case $d/two 3k
    lassign [memo_call $d/two] what v
    if {$what ne "run" || abs($v - 0.75) > 1e-6} { fail "the included netlist changed: $what, v(b) $v; want run, 0.75" }
    tl::write_file $d/two/divider.sp [string map {"r1 a b 1k" "r1 a b 3k"} [tl::read_file $d/two/divider.sp]]
    lassign [memo_call $d/two] what v
    if {$what ne "run" || abs($v - 0.5) > 1e-6} { fail "the deck changed: $what, v(b) $v; want run, 0.5" }
}

# ---- the product ----

gate "views gate passes on the committed views against copies of the regenerated ones" {
    set out [tl::expect_pass "views" {*}[views_on [file join $::tl::root lib]]]
    if {![regexp {VERDICT: pass views} $out]} { fail "no pass verdict: $out" }
    # Every corner's file judged against the entries the specification names, and re-simulated.
    foreach c $::corners n $::libnames {
        if {![string match "*$n.lib: the entries the specification names, each once,*" $out]} { fail "no entry check of $n.lib: $out" }
        if {![regexp "resim $c: pass, (\\d+) comparisons" $out]} { fail "no passed re-simulation at $c: $out" }
    }
}

# The re-simulation of the committed typ Liberty, once per test process: its rows give the simulated
# figures the limit cases below are built around. A proc, so that each test computes what it needs.
proc baseline {} {
    if {[info exists ::baseline_rows]} { return $::baseline_rows }
    set d [tl::scratch resim_base]
    file copy -force [file join $::tl::root lib $::typlib] $d/
    set out [tl::expect_pass "resim on the committed typ Liberty" {*}[resim_on $d/$::typlib]]
    set rows {}
    foreach l [split $out \n] {
        if {[regexp {^ok   (.*): liberty (\S+) sim (\S+) diff} $l -> label lv sv]} { dict set rows $label [list $lv $sv] }
    }
    if {![dict size $rows]} { error "no comparison rows in the resim output" }
    set ::baseline_rows $rows
    return $rows
}
proc base_row {pattern} {
    set rows [baseline]
    set hits [lsearch -all -inline -glob [dict keys $rows] $pattern]
    if {[llength $hits] != 1} { error "[llength $hits] resim rows match '$pattern'" }
    return [list [lindex $hits 0] {*}[dict get $rows [lindex $hits 0]]]
}

gate "resim passes on the committed typ Liberty, every comparison the specification names made" {
    set d [tl::scratch resim_pass]
    file copy -force [file join $::tl::root lib $::typlib] $d/
    set out [tl::expect_pass "resim" {*}[resim_on $d/$::typlib]]
    # The count the specification names, worked out here from the spec's pins table: per input state a
    # leakage figure, their mean, seven capacitance figures per input, and per timing group of the kit's
    # form and load compared (two), the sense and four tables.
    set row [spec::row pins $::cell]
    regexp {^\s*(\w+)\s*=} [dict get $row function] -> output
    set ins [lmap p [dict get $row ports] { if {$p in [list VDD VSS $output]} continue; set p }]
    # A 2:1 mux X = S ? A1 : A0: A0 and A1 one group each, S two `when` groups and one non_unate group.
    if {$ins ne {A0 A1 S}} { fail "the case is written for the inputs A0 A1 S, the spec has '$ins'" }
    set want [expr {8 + 1 + 7 * 3 + 5 * 2 * 5}]
    if {![regexp "RESIM: pass, $want comparisons within their limits;" $out]} { fail "not $want comparisons: [lindex [split $out \n] end]" }
    # Entries: 9 library thresholds; cell_leakage_power, 8 states, the output pin and its function,
    # per input its pin and five capacitance entries, per group the group, its sense, its timing_type and
    # four tables.
    set entries [expr {9 + 1 + 8 + 2 + 3 * 6 + 5 * 7}]
    if {![regexp "$entries Liberty entries, none missing, repeated or extra" $out]} { fail "not $entries entries: [lindex [split $out \n] end]" }
}

# ---- a timing group deleted (A1 -> X) ----

fault "resim: the A1 -> X timing group deleted fails, naming the group, while the other groups are compared" {
    set d [tl::scratch no_a1_group]
    file copy -force [file join $::tl::root lib $::typlib] $d/
    edit $d/$::typlib { cut $t [group_span $t A1 ""] }
    set out [expect_fail_with "resim" {FAIL [^\n]*entry timing A1 -> X: missing} {*}[resim_on $d/$::typlib]]
    if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: [lindex [split $out \n] end]" }
    if {![regexp {\nok   [^\n]*A0 -> X positive_unate[^\n]*cell_rise} $out]} { fail "the A0 group was not compared: $out" }
    if {![regexp {\nFAIL [^\n]*A1 -> X positive_unate[^\n]*cell_rise[^\n]*no such entry} $out]} { fail "no failed A1 comparison row: $out" }
}

# ---- every kind of entry: deleted, repeated, extra (the check of the entries alone, nothing simulated) ----

proc entry_case {name script pattern {corner ""}} {
    if {$corner eq ""} { set corner $::typ }
    set lib [expr {$corner eq $::typ ? $::typlib : $::slowlib}]
    set d [tl::scratch entry_[regsub -all {[^A-Za-z0-9]+} $name _]]
    file copy -force [file join $::tl::root lib $lib] $d/
    edit $d/$lib $script
    set out [expect_fail_with "resim -entries-only" $pattern {*}[resim_entries_on $d/$lib $corner]]
    if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: [lindex [split $out \n] end]" }
    return $out
}

gate "resim -entries-only passes on each committed Liberty" {
    foreach c $::corners n $::libnames {
        set d [tl::scratch entries_pass_$c]
        file copy -force [file join $::tl::root lib $n.lib] $d/
        set out [tl::expect_pass "resim -entries-only" {*}[resim_entries_on $d/$n.lib $c]]
        if {![string match "*RESIM: pass, entries only*" $out]} { fail "no pass: $out" }
    }
}

set entry_cases {
    "a timing group without `when` (A1 -> X) deleted"
        { cut $t [group_span $t A1 ""] }
        {entry timing A1 -> X: missing}
    "a timing group without `when` (A1 -> X) repeated"
        { twice $t [group_span $t A1 ""] }
        {entry timing A1 -> X: given 2 times}
    "a timing group with `when` (S -> X when !A0&A1) deleted"
        { cut $t [group_span $t S "(!A0 * A1)"] }
        {entry timing S -> X when !A0&A1: missing}
    "a timing group with `when` (S -> X when A0&!A1) repeated"
        { twice $t [group_span $t S "(A0 * !A1)"] }
        {entry timing S -> X when A0&!A1: given 2 times}
    "an extra timing group (A0 -> X when A1&!S, a state the spec's function gives no group of its own)"
        { again_as $t [group_span $t A0 ""] { string map [list "related_pin : \"A0\";" "related_pin : \"A0\";\n        when : \"(A1 * !S)\";"] $piece } }
        {entry timing A0 -> X when A1&!S: extra}
    "an extra timing group from a pin that is not an input (D -> X)"
        { again_as $t [group_span $t A0 ""] { string map [list "related_pin : \"A0\";" "related_pin : \"D\";"] $piece } }
        {entry pin X: a timing group from 'D', no input of A0 A1 S: extra}
    "a table (cell_fall of A0 -> X) deleted"
        { lassign [timing_group $t A0 ""] o c; cut $t [block_span $t {cell_fall \(} $o] }
        {entry timing A0 -> X cell_fall: missing}
    "a table (rise_transition of S -> X non_unate) repeated"
        { lassign [timing_group $t S ""] o c; twice $t [block_span $t {rise_transition \(} $o] }
        {entry timing S -> X rise_transition: given 2 times}
    "an extra table (retaining_fall in A1 -> X)"
        { lassign [timing_group $t A1 ""] o c; again_as $t [block_span $t {cell_fall \(} $o] { string map {cell_fall retaining_fall} $piece } }
        {entry timing A1 -> X retaining_fall: extra}
    "a timing_sense (of A0 -> X) deleted"
        { line_cut $t [group_line_span $t A0 "" timing_sense] }
        {entry timing A0 -> X timing_sense: missing}
    "a timing_sense (of S -> X non_unate) repeated"
        { line_twice $t [group_line_span $t S "" timing_sense] }
        {entry timing S -> X timing_sense: given 2 times}
    "a timing_sense the function does not give (A0 -> X negative_unate)"
        { string replace $t {*}[group_line_span $t A0 "" timing_sense] "        timing_sense : negative_unate;" }
        {timing A0 -> X: timing_sense negative_unate, the function gives positive_unate}
    "a timing_type (of A1 -> X) deleted"
        { line_cut $t [group_line_span $t A1 "" timing_type] }
        {entry timing A1 -> X timing_type: missing}
    "a timing_type (of S -> X when !A0&A1) repeated"
        { line_twice $t [group_line_span $t S "(!A0 * A1)" timing_type] }
        {entry timing S -> X when !A0&A1 timing_type: given 2 times}
    "a timing_type other than combinational (A0 -> X rising_edge)"
        { string replace $t {*}[group_line_span $t A0 "" timing_type] "        timing_type : rising_edge;" }
        {timing A0 -> X: timing_type rising_edge, the specification gives combinational}
    "a three-state timing_type on a combinational group (A0 -> X three_state_enable)"
        { string replace $t {*}[group_line_span $t A0 "" timing_type] "        timing_type : three_state_enable;" }
        {entry timing A0 -> X three_state_enable: extra}
    "a three_state attribute on the output of a cell that always drives (X three_state S)"
        { set sp [line_span $t {pin \(X\)} function]; string replace $t {*}$sp "[string range $t {*}$sp]\n      three_state : \"S\";" }
        {entry pin X three_state: extra}
    "a leakage state (A0&!A1&S) deleted"
        { cut $t [leak_group_span $t A0&!A1&S] }
        {entry leakage_power when A0&!A1&S: missing}
    "a leakage state (!A0&A1&!S) repeated"
        { twice $t [leak_group_span $t !A0&A1&!S] }
        {entry leakage_power when !A0&A1&!S: given 2 times}
    "an extra leakage state (!A0&!A1, not a state of all three inputs)"
        { again_as $t [leak_group_span $t !A0&!A1&!S] { string map {!A0&!A1&!S !A0&!A1} $piece } }
        {entry leakage_power when '!A0&!A1' \(no state of the inputs A0 A1 S\): extra}
    "cell_leakage_power deleted"
        { line_cut $t [line_span $t {cell \(} cell_leakage_power] }
        {entry cell_leakage_power: missing}
    "cell_leakage_power repeated"
        { line_twice $t [line_span $t {cell \(} cell_leakage_power] }
        {entry cell_leakage_power: given 2 times}
    "an input's rise_capacitance (A1) deleted"
        { line_cut $t [line_span $t {pin \(A1\)} rise_capacitance] }
        {entry pin A1 rise_capacitance: missing}
    "an input's capacitance (S) repeated"
        { line_twice $t [line_span $t {pin \(S\)} capacitance] }
        {entry pin S capacitance: given 2 times}
    "an input's fall_capacitance_range (A0) deleted"
        { regsub {(pin \(A0\) \{[^\}]*?)\n *fall_capacitance_range \([^)]*\);} $t {\1} }
        {entry pin A0 fall_capacitance_range: missing}
    "an input's rise_capacitance_range (S) repeated"
        { regsub {(pin \(S\) \{[^\}]*?\n)( *rise_capacitance_range \([^)]*\);\n)} $t {\1\2\2} }
        {entry pin S rise_capacitance_range: given 2 times}
    "an input pin (A1) deleted"
        { cut $t [block_span $t {pin \(A1\)}] }
        {entry pin A1: missing}
    "an input pin (S) repeated"
        { twice $t [block_span $t {pin \(S\)}] }
        {entry pin S: given 2 times}
    "an extra input pin (D) with its capacitance"
        { again_as $t [block_span $t {pin \(S\)}] { string map {"pin (S)" "pin (D)"} $piece } }
        {entry pin D \(direction 'input'\): extra}
    "the output's function deleted"
        { line_cut $t [line_span $t {pin \(X\)} function] }
        {entry pin X function: missing}
    "the output's function repeated"
        { line_twice $t [line_span $t {pin \(X\)} function] }
        {entry pin X function: given 2 times}
    "the output's function with the data inputs swapped"
        { string map {{function : "(!S*A0)+(S*A1)";} {function : "(!S*A1)+(S*A0)";}} $t }
        {function '\(!S\*A1\)\+\(S\*A0\)': differs from the spec's X = S \? A1 : A0}
    "a library threshold (slew_upper_threshold_pct_fall) deleted"
        { line_cut $t [lib_line_span $t slew_upper_threshold_pct_fall] }
        {library slew_upper_threshold_pct_fall: given 0 times}
    "a library threshold (input_threshold_pct_rise) repeated"
        { line_twice $t [lib_line_span $t input_threshold_pct_rise] }
        {library input_threshold_pct_rise: given 2 times}
}
# The cell group of $::cell (the first cell of the pins table), repeated or copied under a name the pins
# table does not list.
lappend entry_cases \
    "the cell group repeated" \
        { twice $t [block_span $t "\n  cell \\($::cell\\)"] } \
        "entry cell $::cell: given 2 times" \
    "an extra cell the spec's pins table does not name" \
        { again_as $t [block_span $t "\n  cell \\($::cell\\)"] { string map [list "cell ($::cell)" "cell (etchmux_extra_1)"] $piece } } \
        {entry cell etchmux_extra_1: extra}
foreach {name script pattern} $entry_cases {
    fault "resim entries: $name fails, naming it" [list entry_case $name $script $pattern]
}

# A library threshold other than the spec's: the value computed from the spec's liberty table.
fault "resim entries: a library slew threshold other than the spec's slew_upper_pct fails" {
    set want [spec::value liberty slew_upper_pct]
    set other [expr {$want + 5}]
    entry_case "slew_upper other" "string map {{slew_upper_threshold_pct_rise : $want;} {slew_upper_threshold_pct_rise : $other;}} \$t" \
        "library slew_upper_threshold_pct_rise: $other, the spec's liberty slew_upper_pct is $want"
}
# A table on indices other than the spec's.
fault "resim entries: a table whose index_2 is not the spec's fails" {
    set i2 [spec::value liberty index_2_load_pf_x1]
    entry_case "index_2 other" {
        lassign [timing_group $t A0 ""] o c
        lassign [block_at $t {cell_rise \(} $o] s bo bc
        set p [string first "index_2 (\"" $t $bo]
        set e [string first "\")" $t $p]
        string replace $t [expr {$p + 10}] [expr {$e - 1}] "0.002, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"
    } "timing A0 -> X cell_rise: index_1 .* index_2 '0.002 0.0234 .*', the spec's are .* and '$i2'"
}

# One corner damaged, the other intact: the run over every corner (the committed files of a copy of the
# sources) fails naming only the damaged corner.
fault "resim entries: a slow-corner leakage state deleted, typ intact: fails naming only slow" {
    set d [tl::source_copy entries_one_corner]
    edit $d/lib/$::slowlib { cut $t [leak_group_span $t A0&A1&S [lindex [block_at $t "\n  cell \\($::cell\\)"] 0]] }
    set out [expect_fail_with "resim -entries-only over every corner" "FAIL $::cell [lindex $::corners 1] entry leakage_power when A0&A1&S: missing" \
        $::tclsh $d/flow/resim.tcl -root $d -entries-only -build [tl::scratch entries_one_corner_build] -report $d/r.txt]
    set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
    if {[llength $fails] != 1} { fail "not the one deleted state alone: $fails" }
    if {![regexp {\nok   [^\n]* typ [^\n]*} $out]} { fail "typ was not judged: $out" }
}

# ---- views: damaged committed copies ----

# damage.liberty_delay on every cell of the pins table: in the committed typ Liberty, one cell_rise entry
# (the middle one) of the cell's first timing group halved, inside that cell's group only; the views
# gate must fail naming that cell and cell_rise, and no other cell.
foreach c $cells {
    fault "damage.liberty_delay: views: $c: a cell_rise entry of its first timing group halved in the committed copy fails, naming $c" [list apply {{c} {
        set d [committed_copy delay_halved_[lsearch -exact $::cells $c]]
        edit $d/$::typlib "[list apply {{c t} {
            lassign [block_at $t "\n *cell \\($c\\) *\\\{"] s o e
            set body [string range $t $o $e]
            lassign [block_at $body {timing\s*\(\s*\)\s*\{}] - go gc
            set group [string range $body $go $gc]
            if {![regexp {related_pin : "([^"]+)"} $group -> pin]} { error "$c: the first timing group has no related_pin" }
            set when ""; regexp {\n\s*when : "([^"]+)"} $group -> when
            set r [get_rows $body $pin $when cell_rise]
            set i [expr {[llength $r] / 2}]; set j [expr {[llength [lindex $r $i]] / 2}]
            lset r $i $j [expr {[lindex $r $i $j] / 2.0}]
            string replace $t $o $e [set_rows $body $pin $when cell_rise $r]
        }} $c] \$t"
        set out [tl::expect_fail "views" {*}[views_on $d]]
        if {![regexp -line {^VERDICT: fail views (.*)$} $out -> text]} { fail "no 'VERDICT: fail views' line: $out" }
        if {![string match "*cell_rise*" $text]} { fail "the failure does not name cell_rise: $text" }
        if {![regexp "\\m$c\\M" $text]} { fail "the failure does not name $c: $text" }
        foreach o $::cells { if {$o ne $c && [regexp "\\m$o\\M" $text]} { fail "the failure names the intact cell $o: $text" } }
    }} $c]
}

fault "views: rise and fall transitions swapped in the committed copy fail" {
    set d [committed_copy transition_swap]
    edit $d/$::typlib {
        set r [get_rows $t A0 "" rise_transition]; set f [get_rows $t A0 "" fall_transition]
        set t [set_rows $t A0 "" rise_transition $f]
        set_rows $t A0 "" fall_transition $r
    }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*_transition*" $out]} { fail "the failure does not name a transition: $out" }
}

fault "views: an input capacitance doubled in the committed copy fails" {
    set d [committed_copy cap_doubled]
    edit $d/$::typlib { set_attr_in $t {pin \(A0\)} rise_capacitance {expr {$x * 2}} }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*rise_capacitance*" $out]} { fail "the failure does not name rise_capacitance: $out" }
}

fault "views: a leakage `when` value swapped with another state's fails" {
    set d [committed_copy leak_swap]
    lassign [leak_extremes $d/$::typlib] lo hi
    edit $d/$::typlib "[list set lo $lo]; [list set hi $hi]; swap_leakage \$t \$lo \$hi"
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*leakage_power*" $out]} { fail "the failure does not name leakage_power: $out" }
}

# One entry of one table moved by the Liberty limits: liberty_regen_rel on a large delay (the relative
# limit binds), liberty_regen_abs_ns on a small transition (the absolute one binds).
set rel [spec::limit liberty_regen_rel]
set abs [spec::limit liberty_regen_abs_ns]
proc move_entries {path moves} {
    # moves: {kind i j how amount}: how = rel (multiply by 1+amount) or abs (add amount ns)
    edit $path "[list set moves $moves]; apply_moves \$t \$moves"
}
proc apply_moves {t moves} {
        foreach {kind i j how amount} $moves {
            set r [get_rows $t A0 "" $kind]
            set x [lindex $r $i $j]
            if {$how eq "rel"} {
                if {$::rel * $x <= $::abs} { error "entry $kind $i $j = $x: the relative limit does not bind there" }
                lset r $i $j [expr {$x * (1 + $amount)}]
            } else {
                if {$::rel * $x >= $::abs} { error "entry $kind $i $j = $x: the absolute limit does not bind there" }
                lset r $i $j [expr {$x + $amount}]
            }
            set t [set_rows $t A0 "" $kind $r]
        }
        return $t
}
foreach {name moves} [list \
    "one delay entry up just past liberty_regen_rel" [list cell_rise 6 6 rel [expr {$rel * 1.02}]] \
    "one delay entry down just past liberty_regen_rel" [list cell_rise 6 6 rel [expr {-$rel * 1.02}]] \
    "one small transition entry up just past liberty_regen_abs_ns" [list rise_transition 0 0 abs [expr {$abs * 1.02}]] \
    "one small transition entry down just past liberty_regen_abs_ns" [list rise_transition 0 0 abs [expr {-$abs * 1.02}]]] {
    fault "views: $name fails" [list apply {{name moves} {
        set d [committed_copy [string map {" " _} $name]]
        move_entries $d/$::typlib $moves
        set out [tl::expect_fail "views" {*}[views_on $d]]
        set kind [lindex $moves 0]
        # The one problem is the moved entry.
        if {![regexp "1 problem\\(s\\): \[^|\]*$kind \\(\[^|\]*entry" $out]} { fail "the failure is not the moved $kind entry alone: $out" }
    }} $name $moves]
}
gate "views: entries moved just inside liberty_regen_rel and liberty_regen_abs_ns, up and down, pass" {
    set d [committed_copy regen_inside]
    move_entries $d/$::typlib [list cell_rise 6 6 rel [expr {$::rel * 0.98}] cell_fall 6 6 rel [expr {-$::rel * 0.98}] \
        rise_transition 0 0 abs [expr {$::abs * 0.98}] fall_transition 0 0 abs [expr {-$::abs * 0.98}]]
    tl::expect_pass "views" {*}[views_on $d]
}

fault "views: a leakage group missing from the committed copy fails" {
    set d [committed_copy group_missing]
    edit $d/$::typlib { regsub {leakage_power \(\) \{\s*value : [^;]+;\s*when : "[^"]+";\s*\}\n} $t "" }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*not in the committed one*" $out]} { fail "the failure does not say what is missing: $out" }
}

# An entry missing from both the committed and the regenerated file, at one corner: the files agree with
# each other, so only the check against the specification can catch it; it names only that corner.
fault "views: a leakage state missing from both the committed and the regenerated slow Liberty fails, naming only slow" {
    set d [committed_copy both_missing]
    set b [views_build_copy views_build_both_missing]
    foreach f [list $d/$::slowlib $b/lib/$::slowlib] { edit $f { cut $t [leak_group_span $t !A0&A1&S] } }
    set out [expect_fail_with "views" {VERDICT: fail views} $::tclsh [file join $::tl::root flow views.tcl] -build $b -committed $d]
    set probs [tl::read_file $b/reports/views/problems.txt]
    # Each file named, the committed one and the regenerated one, each with its own line.
    foreach which {committed regenerated} {
        if {![regexp "(^|\n)entries, $which $::slowlib: $::cell slow entry leakage_power when !A0&A1&S: missing" $probs]} { fail "the $which $::slowlib is not named: $probs" }
    }
    if {[string match "*$::typlib*" $probs] || [regexp {re-simulation at typ} $probs]} { fail "typ is named too: $probs" }
    if {![regexp {re-simulation at slow: RESIM: fail} $probs]} { fail "the re-simulation at slow did not fail: $probs" }
}

# The committed typ file holding another cell under another name: fewer entries judged than the
# specification names (cells x corners x entries per cell x 2 files), and the cells named.
fault "views: a committed Liberty whose cell is renamed fails: its cell missing, an extra one, fewer entries judged than named" {
    set d [committed_copy cell_renamed]
    edit $d/$::typlib { string map [list "cell ($::cell)" "cell (etchmux_renamed_1)"] $t }
    lassign [tl::run {*}[views_on $d]] code out
    if {$code != 1} { fail "exit code $code, want 1: $out" }
    set probs [tl::read_file $::vb/reports/views/problems.txt]
    foreach pattern [list "entries, committed $::typlib: $::cell $::typ entry cell $::cell: missing in $::typlib" \
            "entries, committed $::typlib: $::typlib $::typ entry cell etchmux_renamed_1: extra" \
            {Liberty entries: judged (\d+), the specification names (\d+)}] {
        if {![regexp -- $pattern $probs]} { fail "no problem '$pattern': $probs" }
    }
    regexp {judged (\d+), the specification names (\d+)} $probs -> got want
    if {$got >= $want} { fail "judged $got, named $want" }
}

fault "views: a number missing from one table row of the committed copy fails" {
    set d [committed_copy number_missing]
    edit $d/$::typlib {
        set r [get_rows $t A1 "" cell_fall]
        lset r 0 [lrange [lindex $r 0] 0 end-1]
        set_rows $t A1 "" cell_fall $r
    }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![regexp {cell_fall[^\n]*(numbers committed|values for)} $out]} { fail "the failure does not name the short cell_fall row: $out" }
}

fault "views: a truncated committed Liberty fails" {
    set d [committed_copy truncated]
    edit $d/$::typlib { string range $t 0 [expr {[string length $t] / 2}] }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![regexp "$::typlib\[^\n\]*(not closed|could not be read|missing)" $out]} { fail "the failure does not name the truncated file: $out" }
}

fault "views: a missing committed Liberty fails" {
    set d [committed_copy missing_lib]
    file delete $d/$::slowlib
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*missing committed Liberty*" $out]} { fail "unexpected failure text: $out" }
}

fault "views: one corner's Liberty damaged, the other intact: the gate fails and names only that corner" {
    set d [committed_copy one_corner]
    edit $d/$::slowlib { set_attr_in $t {pin \(S\)} fall_capacitance {expr {$x * 1.5}} }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    set probs [tl::read_file $::vb/reports/views/problems.txt]
    if {![string match "*$::slowlib*" $probs] || [string match "*$::typlib*" $probs]} { fail "problems do not name only the slow file: $probs" }
}

fault "views: a committed LEF with one pin rectangle moved fails" {
    set d [committed_copy lef_moved]
    edit $d/etchmux_stdcell.lef {
        set p [string first "RECT " $t [string first "PIN A0" $t]]
        set e [string first " " $t [expr {$p + 5}]]
        string replace $t [expr {$p + 5}] [expr {$e - 1}] 9.999
    }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*LEF: line*" $out]} { fail "the failure is not the LEF's: $out" }
}

gate "views: a committed LEF that differs only in trailing whitespace passes" {
    set d [committed_copy lef_spaces]
    edit $d/etchmux_stdcell.lef { string map [list " ;\n" " ;  \n"] $t }
    tl::expect_pass "views" {*}[views_on $d]
}

fault "views: a committed Verilog specify delay changed fails" {
    set d [committed_copy verilog_delay]
    edit $d/etchmux_stdcell.v { regsub {\(A0 => X\) = \(([0-9.]+),} $t {(A0 => X) = (0.5,} }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*Verilog*" $out]} { fail "the failure is not the Verilog's: $out" }
}

fault "views: a missing regenerated LEF fails" {
    set b [tl::scratch views_build_nolef]
    file copy -force $::vb/lib $b/lib
    file mkdir $b/cells/$::cell
    file copy $::vb/cells/$::cell/$::cell.pex.spice $b/cells/$::cell/
    set out [tl::expect_fail "views" $::tclsh [file join $::tl::root flow views.tcl] -build $b -committed [file join $::tl::root lib]]
    if {![regexp "VERDICT: fail views \[^\n\]*$::cell.lef" $out]} { fail "the failure does not name the missing LEF: $out" }
}

fault "views: a missing ngspice fails (the re-simulation cannot run)" {
    set d [tl::scratch views_no_ngspice]
    file mkdir $d/bin
    file link -symbolic $d/bin/tclsh $::tclsh
    set out [tl::expect_fail "views" env PATH=$d/bin {*}[views_on [file join $::tl::root lib]]]
    if {![string match "*ngspice*" $out]} { fail "the failure does not name ngspice: $out" }
}

# ---- emptied specification tables: each table the step reads, emptied in a copy of the sources ----

# A copy of the sources with table NAME emptied, and a build folder with copies of the products views reads.
proc empty_case {tag name} {
    set d [tl::source_copy empty_$tag]
    tl::empty_table $d/docs/spec.md $name
    return [list $d [views_build_copy empty_${tag}_build]]
}
foreach {table reason} {
    pins    {the specification's pins table lists no cell}
    corners {the specification's corners table lists no corner}
    liberty {table 'liberty' has no row}
    limits  {table 'limits' has no row}
} {
    fault "views: the spec's $table table emptied fails, saying why" [list apply {{table reason} {
        lassign [empty_case views_$table $table] d b
        expect_fail_with "views" "VERDICT: fail views \[^\n\]*$reason" $::tclsh $d/flow/views.tcl -root $d -build $b
        if {![file exists $b/results/views.fail]} { fail "no views.fail under the scratch build folder" }
    }} $table $reason]
    fault "resim: the spec's $table table emptied fails, saying why" [list apply {{table reason} {
        lassign [empty_case resim_$table $table] d b
        expect_fail_with "resim" "\nRESIM: fail \\(error: \[^\n\]*$reason" $::tclsh $d/flow/resim.tcl -root $d -build $b \
            -corner $::typ -lib $d/lib/$::typlib -report $b/r.txt
    }} $table $reason]
}
fault "resim: the spec's kit_cells table emptied fails for a kit cell, saying why" {
    lassign [empty_case resim_kit_cells kit_cells] d b
    set kit [dict get [lindex [spec::table kit_cells] 0] kit_cell]
    expect_fail_with "resim" "\nRESIM: fail \\(error: cell '$kit' is in neither the spec's pins table nor its kit_cells table" \
        $::tclsh $d/flow/resim.tcl -root $d -build $b -cell $kit -corner $::typ -lib $d/lib/$::typlib -report $b/r.txt
}

# ---- options that narrow the check never write the product's verdict ----

# The product's views verdict files: {name {mtime content}} of build/results/views.*.
proc product_verdict {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join $::tl::build results views.*]]] {
        dict set out [file tail $f] [list [file mtime $f] [tl::read_file $f]]
    }
    return $out
}
foreach {opt value} [list -netlist [file join $::tl::build cells $::cell $::cell.pex.spice] -committed [file join $::tl::root lib] -cell $::cell \
        -spec [file join $::tl::root docs spec.md]] {
    fault "views $opt with no scratch folder stops with exit 2 and leaves build/results untouched" [list apply {{opt value} {
        set before [product_verdict]
        lassign [tl::run $::tclsh [file join $::tl::root flow views.tcl] $opt $value] code out
        if {$code != 2} { fail "exit code $code, want 2: $out" }
        if {![regexp {no result written} $out] || ![regexp -- "$opt narrow the check" $out]} { fail "no reason given: $out" }
        if {[product_verdict] ne $before} { fail "build/results/views.* changed" }
    }} $opt $value]
}
fault "views -cell with an unknown cell name stops with exit 2 naming the known cells, nothing written" {
    set s [tl::scratch views_unknown_cell]
    lassign [tl::run $::tclsh [file join $::tl::root flow views.tcl] -cell nokit_cell_1 -scratch $s] code out
    if {$code != 2} { fail "exit code $code, want 2: $out" }
    if {![string match "*unknown cell(s) nokit_cell_1*$::cell*" $out]} { fail "the known cells are not named: $out" }
    if {[llength [glob -nocomplain $s/results/*]]} { fail "a result was written: [glob $s/results/*]" }
}
fault "views -netlist writes its verdict under the scratch folder it was handed, not under the build folder" {
    set before [product_verdict]
    set b [views_build_copy views_netlist_build]
    set s [tl::scratch views_netlist_scratch]
    set out [tl::expect_pass "views -netlist" $::tclsh [file join $::tl::root flow views.tcl] -build $b -scratch $s -cell $::cell \
        -netlist $b/cells/$::cell/$::cell.pex.spice]
    if {![file exists $s/results/views.pass]} { fail "no views.pass under the scratch folder: $out" }
    if {[llength [glob -nocomplain $b/results/views.*]]} { fail "a verdict under the build folder: [glob $b/results/views.*]" }
    if {[product_verdict] ne $before} { fail "build/results/views.* changed" }
}

# -spec reaches the re-simulation: a specification copy whose resim_leakage_rel is 0 (no leakage figure
# of the re-simulation equals the Liberty's to the last digit) fails the views run on it at the
# re-simulation's leakage rows; flow/resim.tcl run on docs/spec.md instead would pass.
fault "views -spec FILE -scratch DIR: the re-simulation judges with that specification's limits" {
    set s [tl::scratch views_spec_scratch]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    if {![regsub {\n\| resim_leakage_rel \| [0-9.eE+-]+ \|} $spec "\n| resim_leakage_rel | 0 |" spec]} { fail "no resim_leakage_rel row in the spec" }
    tl::write_file $s/spec.md $spec
    set out [expect_fail_with "views -spec" "VERDICT: fail views \[^\n\]*re-simulation at $::typ: RESIM: fail\[^\n\]*leakage when" \
        $::tclsh [file join $::tl::root flow views.tcl] -build [views_build_copy views_spec_build] -scratch $s -spec $s/spec.md]
    if {![file exists $s/results/views.fail]} { fail "no views.fail under the scratch folder" }
}

# ---- the independent re-simulation: each entry type, each kind of damage ----

proc resim_copy {name script} {
    set d [tl::scratch $name]
    file copy -force [file join $::tl::root lib $::typlib] $d/
    edit $d/$::typlib $script
    return $d/$::typlib
}

fault "resim: a delay table doubled fails" {
    expect_fail_with "resim" {FAIL [^\n]*A0 -> X[^\n]*cell_rise} {*}[resim_on [resim_copy delay_x2 { set_rows $t A0 "" cell_rise [scale_rows [get_rows $t A0 "" cell_rise] 2] }]]
}
fault "resim: a transition table doubled fails" {
    expect_fail_with "resim" {FAIL [^\n]*S -> X non_unate[^\n]*fall_transition} {*}[resim_on [resim_copy tran_x2 { set_rows $t S "" fall_transition [scale_rows [get_rows $t S "" fall_transition] 2] }]]
}
fault "resim: a capacitance doubled fails" {
    expect_fail_with "resim" {FAIL [^\n]* A1 capacitance \(pF} {*}[resim_on [resim_copy cap_x2 { set_attr_in $t {pin \(A1\)} capacitance {expr {$x * 2}} }]]
}
fault "resim: a leakage state doubled fails" {
    expect_fail_with "resim" {FAIL [^\n]*leakage when !A0&!A1&!S } {*}[resim_on [resim_copy leak_x2 { set_attr_in $t {leakage_power \(\)} value {expr {$x * 2}} }]]
}
fault "resim: cell_rise and cell_fall swapped (edge) fails" {
    expect_fail_with "resim" {FAIL [^\n]*A0 -> X[^\n]*cell_(rise|fall)} {*}[resim_on [resim_copy delay_edge {
        set r [get_rows $t A0 "" cell_rise]; set f [get_rows $t A0 "" cell_fall]
        set_rows [set_rows $t A0 "" cell_rise $f] A0 "" cell_fall $r
    }]]
}
fault "resim: rise_transition and fall_transition swapped (edge) fails" {
    expect_fail_with "resim" {FAIL [^\n]*A1 -> X[^\n]*_transition} {*}[resim_on [resim_copy tran_edge {
        set r [get_rows $t A1 "" rise_transition]; set f [get_rows $t A1 "" fall_transition]
        set_rows [set_rows $t A1 "" rise_transition $f] A1 "" fall_transition $r
    }]]
}
fault "resim: the senses of the two S groups swapped fails" {
    expect_fail_with "resim" {timing_sense[^\n]*the simulation shows} {*}[resim_on [resim_copy sense_swap {
        string map {"timing_sense : positive_unate;" "timing_sense : negative_unate;" "timing_sense : negative_unate;" "timing_sense : positive_unate;"} $t
    }]]
}
fault "resim: the `when` states of the two S groups swapped fails" {
    expect_fail_with "resim" {FAIL [^\n]*S -> X[^\n]*when} {*}[resim_on [resim_copy when_swap {
        string map {{when : "(!A0 * A1)";} {when : "(A0 * !A1)";} {when : "(A0 * !A1)";} {when : "(!A0 * A1)";}} $t
    }]]
}
fault "resim: a capacitance range with least and greatest swapped (min for max) fails" {
    expect_fail_with "resim" {FAIL [^\n]*S rise_capacitance_range} {*}[resim_on [resim_copy range_swap {
        lassign [block_at $t {pin \(S\)}] s o c
        set a [expr {[string first "rise_capacitance_range (" $t $o] + [string length "rise_capacitance_range ("]}]
        set e [expr {[string first ")" $t $a] - 1}]
        lassign [split [string map {" " ""} [string range $t $a $e]] ,] lo hi
        string replace $t $a $e "$hi, $lo"
    }]]
}
fault "resim: the S group with no `when` holding the least of the states (min for max) fails" {
    expect_fail_with "resim" {FAIL [^\n]*S -> X non_unate[^\n]*cell_(rise|fall)} {*}[resim_on [resim_copy default_least {
        foreach kind {cell_rise cell_fall} {
            set a [get_rows $t S "(!A0 * A1)" $kind]; set b [get_rows $t S "(A0 * !A1)" $kind]
            set least [lmap ra $a rb $b {lmap x $ra y $rb {expr {min($x, $y)}}}]
            set t [set_rows $t S "" $kind $least]
        }
        return $t
    }]]
}
fault "resim: two leakage states' values swapped fails" {
    set src [file join $::tl::root lib $::typlib]
    lassign [leak_extremes $src] lo hi
    expect_fail_with "resim" "FAIL \[^\n\]*leakage when [string map {! \\! & \\&} $lo] " {*}[resim_on [resim_copy leak_swap "[list set lo $lo]; [list set hi $hi]; swap_leakage \$t \$lo \$hi"]]
}
fault "resim: a missing extracted netlist fails" {
    set b [tl::scratch resim_nonetlist]
    expect_fail_with "resim" {RESIM: fail \(error: no extracted netlist} $::tclsh [file join $::tl::root flow resim.tcl] -cell $::cell -corner $::typ \
        -lib [file join $::tl::root lib $::typlib] -build $b -report $b/r.txt
}

# ---- the re-simulation's limits, just past and just inside, with the Liberty above and below ----
# resim_rel (a large delay: the relative limit binds), resim_abs_ns (a small transition: the absolute one
# binds), resim_capacitance_rel, resim_leakage_rel. Each value is computed from its limit and the
# simulated figure of the baseline run. Only the compared entry moves (a table: only the column of the
# compared load), so no other comparison changes: a case just past fails on that row alone. The cases
# just inside move one entry per kind and side in one file, which passes.
set rrel [spec::limit resim_rel]
set rabs [spec::limit resim_abs_ns]
set rcap [spec::limit resim_capacitance_rel]
set rleak [spec::limit resim_leakage_rel]

# The Liberty value that puts the entry of row PATTERN just past (PAST 1) or just inside its limit, on
# SIDE of the simulation: {label pin kind j target liberty-value}.
proc limit_target {pattern bind side past} {
    lassign [base_row $pattern] label lv sv
    set eps [expr {$past ? 0.01 : -0.01}]
    switch $bind {
        abs {
            set target [expr {$side eq "above" ? $sv + $::rabs * (1 + $eps) : $sv - $::rabs * (1 + $eps)}]
            if {$::rrel * $target >= $::rabs} { error "$label: the absolute limit does not bind" }
        }
        default {
            set rel [dict get [dict create rel $::rrel cap $::rcap leak $::rleak] $bind]
            # |sim - T| = rel * T at T = sim / (1 - rel) above, sim / (1 + rel) below.
            set edge [expr {$side eq "above" ? $sv / (1 - $rel) : $sv / (1 + $rel)}]
            set target [expr {$side eq "above" ? $edge * (1 + $eps * $rel) : $edge * (1 - $eps * $rel)}]
            if {$bind eq "rel" && $::rrel * $target <= $::rabs} { error "$label: the relative limit does not bind" }
        }
    }
    return [list $label $target $lv]
}
# Edits text T so that the entry of LABEL reads TARGET (its value in the baseline: LV).
proc move_to {t label target lv} {
    if {[regexp { (\w+) -> \w+ [^,]*, load index_2\[(\d+)\][^ ]* [^ ]+ pF (cell_rise|cell_fall|rise_transition|fall_transition) } $label -> pin j kind]} {
        if {![regexp { when (\S+),} $label -> when]} { set when "" } else { set when "([string map {& " * "} $when])" }
        return [set_rows $t $pin $when $kind [scale_rows [get_rows $t $pin $when $kind] [expr {$target / $lv}] $j]]
    }
    if {[regexp { (\w+) (capacitance|rise_capacitance|fall_capacitance) \(pF} $label -> pin attr]} {
        return [set_attr_in $t "pin \\($pin\\)" $attr [list format %.9g $target]]
    }
    if {[regexp { leakage when (\S+) \(pW\)} $label -> when]} {
        set sp [leak_span $t $when]
        return [string replace $t {*}$sp [format %.9g $target]]
    }
    error "no way to move '$label'"
}
set limit_rows {
    rel  above "* A0 -> X positive_unate, load index_2\\[3\\]* cell_rise *"
    rel  below "* A0 -> X positive_unate, load index_2\\[3\\]* cell_fall *"
    abs  above "* A0 -> X positive_unate, load index_2\\[0\\]* rise_transition *"
    abs  below "* A0 -> X positive_unate, load index_2\\[0\\]* fall_transition *"
    cap  above "* A1 rise_capacitance (pF*"
    cap  below "* A1 fall_capacitance (pF*"
    leak above "* leakage when !A0&!A1&!S (pW)"
    leak below "* leakage when A0&A1&S (pW)"
}
set limit_names [dict create rel resim_rel abs resim_abs_ns cap resim_capacitance_rel leak resim_leakage_rel]
foreach {bind side pattern} $limit_rows {
    fault "resim: just past [dict get $limit_names $bind], the Liberty $side the simulation, fails on that row alone" [list apply {{bind side pattern} {
        lassign [limit_target $pattern $bind $side 1] label target lv
        set lib [resim_copy past_${bind}_$side "move_to \$t [list $label] $target $lv"]
        set out [tl::expect_fail "resim" {*}[resim_on $lib]]
        set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
        set label_tail [string range $label [string length "$::cell $::typ "] end]
        if {[llength $fails] != 1 || [string first "$label_tail: liberty" [lindex $fails 0]] < 0} { fail "not the moved figure alone: $fails" }
    }} $bind $side $pattern]
}
gate "resim: every limit just inside, the Liberty above and below the simulation, passes" {
    set moves {}
    foreach {bind side pattern} $::limit_rows { lappend moves [limit_target $pattern $bind $side 0] }
    set lib [resim_copy inside_all "[list set moves $moves]; foreach m \$moves { set t \[move_to \$t {*}\$m\] }; set t"]
    tl::expect_pass "resim" {*}[resim_on $lib]
}

# ---- planted patch: the expected set itself shrunk ----

fault "resim: planted patch resim-no-nonunate.patch (the non_unate group left out of the expected set) fails the committed Liberty, naming that group as extra" {
    set d [tl::source_copy resim_no_nonunate]
    tl::apply_patch resim-no-nonunate.patch $d
    set s [tl::scratch resim_no_nonunate_lib]
    file copy -force [file join $::tl::root lib $::typlib] $s/
    set out [expect_fail_with "patched resim -entries-only" {timing S -> X[^\n]*extra} \
        $::tclsh $d/flow/resim.tcl -entries-only -corner $::typ -lib $s/$::typlib -build $::vb -report $s/report.txt]
    if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: [lindex [split $out \n] end]" }
}

# ---- the output levels that give an arc its sense: just inside and just past each level limit ----

fault "resim: an output level just past resim_level_low_max_frac or resim_level_high_min_frac gives no sense, on each side, for each sense and corner" {
    namespace eval ::resim {}
    source [file join $::tl::root flow resim.tcl]
    foreach r [spec::table corners] {
        set vs [dict get $r supply_v]
        set lo [expr {[spec::limit resim_level_low_max_frac] * $vs}]
        set hi [expr {[spec::limit resim_level_high_min_frac] * $vs}]
        set d [expr {1e-6 * $vs}]
        foreach {y0 y1 want} [list \
                $lo $hi positive_unate  [expr {$lo - $d}] [expr {$hi + $d}] positive_unate \
                [expr {$lo + $d}] $hi none  $lo [expr {$hi - $d}] none \
                $hi $lo negative_unate  [expr {$hi + $d}] [expr {$lo - $d}] negative_unate \
                [expr {$hi - $d}] $lo none  $hi [expr {$lo + $d}] none] {
            set got [resim::sense_of $y0 $y1 $lo $hi]
            if {[lindex $got 0] ne $want} { fail "[dict get $r corner]: levels $y0 V, $y1 V (limits $lo, $hi V) gave '$got', want $want" }
        }
    }
}

# ---- three-state cells: the enable and disable groups, the six leakage states, three_state ----
# The first cell of the pins table with a three_state input (spec::cell_function), judged on its group
# of the committed typ Liberty (the other cells of the copy untouched) against its extracted netlist.
set tcells [lmap c $cells { if {[dict get [spec::cell_function $c] three_state] eq ""} continue; set c }]
set tcell [lindex $tcells 0]
set tlib_src [file join $::tl::root lib $::typlib]

proc ts_resim_on {lib} {
    set r [file join [file dirname $lib] resim_report.txt]
    return [list $::tclsh [file join $::tl::root flow resim.tcl] -cell $::tcell -corner $::typ -lib $lib -build $::vb -report $r]
}
# TEXT with SCRIPT (on $t) applied to the body of CELL's group alone.
proc in_cell {text cell script} {
    lassign [block_at $text "\n *cell \\($cell\\) *\\\{"] s o e
    set body [string range $text $o $e]
    set new [apply [list t $script] $body]
    if {$new eq $body} { error "the edit changed nothing in cell $cell" }
    return [string replace $text $o $e $new]
}
# A copy of the committed typ Liberty with SCRIPT (on $t) applied to the three-state cell's group.
proc ts_copy {name script} {
    if {$::tcell eq ""} { error "the spec's pins table has no cell with a three_state input" }
    set d [tl::scratch ts_$name]
    file copy -force $::tlib_src $d/$::typlib
    edit $d/$::typlib "in_cell \$t [list $::tcell $script]"
    return $d/$::typlib
}
# {open close} of the timing group from PIN whose timing_type is TYPE.
proc typed_group {text pin type} {
    set from 0
    while {![catch {block_at $text {timing\s*\(\s*\)\s*\{} $from} r]} {
        lassign $r s o c
        set body [string range $text $o $c]
        if {[regexp "related_pin : \"$pin\";" $body] && [regexp "\n\\s*timing_type : $type;" $body]} { return [list $o $c] }
        set from [expr {$c + 1}]
    }
    error "no timing group from $pin of timing_type $type"
}
# {start end} of that group, its header line to its closing brace and newline.
proc typed_group_span {text pin type} {
    lassign [typed_group $text $pin $type] o c
    set s [string last "timing ()" $text $o]
    return [list [expr {[string last "\n" $text $s] + 1}] [string first "\n" $text $c]]
}
# The rows of table KIND of that group, and TEXT with them replaced.
proc typed_row_spans {text pin type kind} {
    lassign [typed_group $text $pin $type] go gc
    lassign [block_at $text "\\m$kind\\s*\\(" $go] s o c
    if {$o > $gc} { error "no $kind in the $type group" }
    set v [string first "values" $text $o]
    set out {}
    foreach m [regexp -all -inline -indices -start $v {"[^"]*"} $text] { if {[lindex $m 0] < $c} { lappend out $m } }
    return $out
}
proc get_typed {text pin type kind} {
    return [lmap m [typed_row_spans $text $pin $type $kind] {split [string map {{"} {} { } {}} [string range $text {*}$m]] ,}]
}
proc set_typed {text pin type kind rows} {
    foreach m [lreverse [typed_row_spans $text $pin $type $kind]] r [lreverse $rows] {
        set text [string replace $text {*}$m "\"[join [lmap x $r {format %.9g $x}] {, }]\""]
    }
    return $text
}
# Tables KIND1 and KIND2 of a group exchanged.
proc swap_typed {text pin type k1 k2} {
    set a [get_typed $text $pin $type $k1]; set b [get_typed $text $pin $type $k2]
    return [set_typed [set_typed $text $pin $type $k1 $b] $pin $type $k2 $a]
}
# The line of simple attribute NAME in that group: {start end}.
proc typed_line_span {text pin type name} {
    lassign [typed_group $text $pin $type] o c
    if {![regexp -indices -start $o "\n\[ \]*$name : \[^;\]+;" $text m] || [lindex $m 0] > $c} { error "no $name in the $type group" }
    return [list [expr {[lindex $m 0] + 1}] [lindex $m 1]]
}
# A cell's leakage states, worked out here from its pins row for the tri-state inverter form (inputs
# A TE_B, output Z = !A, three_state TE_B): enabled states once with the level driven, disabled twice.
proc ts_words {} {
    set f [spec::cell_function $::tcell]
    if {[dict get $f inputs] ne {A TE_B} || [dict get $f three_state] ne "TE_B" || [dict get $f output] ne "Z" || [string map {" " ""} [dict get $f expr]] ne "!A"} {
        fail "the cases are written for Z = !A with inputs A TE_B and three_state TE_B; $::tcell has [dict get $f output] = [dict get $f expr], inputs [dict get $f inputs], three_state [dict get $f three_state]"
    }
    return {!A&!TE_B&Z A&!TE_B&!Z !A&TE_B&!Z !A&TE_B&Z A&TE_B&!Z A&TE_B&Z}
}

gate "resim passes on the committed typ Liberty of the three-state cell $tcell, every comparison the specification names made" {
    if {$::tcell eq ""} { fail "the spec's pins table has no cell with a three_state input" }
    set words [ts_words]
    set d [tl::scratch ts_pass]
    file copy -force $::tlib_src $d/$::typlib
    set out [tl::expect_pass "resim" {*}[ts_resim_on $d/$::typlib]]
    # Comparisons: six leakage states and their mean; seven capacitance figures per input (2); per load
    # compared (2): A -> Z's sense and four tables, the enable group's sense and four tables, the disable
    # group's sense and two tables.
    set want [expr {[llength $words] + 1 + 7 * 2 + 2 * (5 + 5 + 3)}]
    if {![regexp "RESIM: pass, $want comparisons within their limits;" $out]} { fail "not $want comparisons: [lindex [split $out \n] end]" }
    # Entries: 9 library thresholds; cell_leakage_power and six states; the output pin, its function and
    # three_state; per input its pin and five capacitance entries; A -> Z's group, sense, timing_type and
    # four tables; the enable group the same; the disable group with two tables.
    set entries [expr {9 + 1 + 6 + 3 + 2 * 6 + 7 + 7 + 5}]
    if {![regexp "$entries Liberty entries, none missing, repeated or extra" $out]} { fail "not $entries entries: [lindex [split $out \n] end]" }
    foreach w $words {
        if {![regexp "\nok   $::tcell $::typ leakage when [string map {! \\! & \\&} $w] \\(pW\\)" $out]} { fail "no leakage row of $w: $out" }
    }
    foreach row {"TE_B -> Z three_state_enable negative_unate, load index_2\\[\\d\\] \\S+ pF: timing_sense as simulated"
                 "TE_B -> Z three_state_disable positive_unate, load index_2\\[\\d\\] \\S+ pF: timing_sense as simulated"
                 "TE_B -> Z three_state_enable [^\n]* fall_transition \\(ns\\)"
                 "TE_B -> Z three_state_disable [^\n]* cell_fall \\(ns\\)"} {
        if {![regexp "\nok   $::tcell $::typ $row" $out]} { fail "no passed row '$row': $out" }
    }
}

# Each damage of a three-state entry in a copy: a row naming it fails, and the run fails.
set ts_cases {
    "an enable cell_rise table halved"
        { set_typed $t TE_B three_state_enable cell_rise [scale_rows [get_typed $t TE_B three_state_enable cell_rise] 0.5] }
        {FAIL [^\n]*TE_B -> Z three_state_enable negative_unate[^\n]* cell_rise \(ns\)}
    "the enable cell_rise and cell_fall tables swapped (edge)"
        { swap_typed $t TE_B three_state_enable cell_rise cell_fall }
        {FAIL [^\n]*TE_B -> Z three_state_enable negative_unate[^\n]* cell_(rise|fall) \(ns\)}
    "the enable rise_transition and fall_transition tables swapped (edge)"
        { swap_typed $t TE_B three_state_enable rise_transition fall_transition }
        {FAIL [^\n]*TE_B -> Z three_state_enable negative_unate[^\n]* (rise|fall)_transition \(ns\)}
    "a disable cell_rise table doubled"
        { set_typed $t TE_B three_state_disable cell_rise [scale_rows [get_typed $t TE_B three_state_disable cell_rise] 2] }
        {FAIL [^\n]*TE_B -> Z three_state_disable positive_unate[^\n]* cell_rise \(ns\)}
    "a disable cell_fall table halved"
        { set_typed $t TE_B three_state_disable cell_fall [scale_rows [get_typed $t TE_B three_state_disable cell_fall] 0.5] }
        {FAIL [^\n]*TE_B -> Z three_state_disable positive_unate[^\n]* cell_fall \(ns\)}
    "the disable cell_rise and cell_fall tables swapped (edge)"
        { swap_typed $t TE_B three_state_disable cell_rise cell_fall }
        {FAIL [^\n]*TE_B -> Z three_state_disable positive_unate[^\n]* cell_(rise|fall) \(ns\)}
    "the enable group's timing_sense flipped (positive_unate)"
        { string replace $t {*}[typed_line_span $t TE_B three_state_enable timing_sense] "        timing_sense : positive_unate;" }
        {FAIL [^\n]*TE_B -> Z three_state_enable[^\n]*: timing_sense positive_unate, the simulation shows negative_unate}
    "the disable group's timing_sense flipped (negative_unate)"
        { string replace $t {*}[typed_line_span $t TE_B three_state_disable timing_sense] "        timing_sense : negative_unate;" }
        {FAIL [^\n]*TE_B -> Z three_state_disable[^\n]*: timing_sense negative_unate, the simulation shows positive_unate}
    "the output's three_state attribute deleted"
        { line_cut $t [line_span $t {pin \(Z\)} three_state] }
        {FAIL [^\n]*entry pin Z three_state: missing}
    "the output's three_state attribute naming A"
        { string replace $t {*}[line_span $t {pin \(Z\)} three_state] "      three_state : \"A\";" }
        {FAIL [^\n]*pin Z three_state 'A': the spec's three_state input is TE_B}
    "a disabled leakage state (!A&TE_B&Z) deleted"
        { cut $t [leak_group_span $t !A&TE_B&Z] }
        {FAIL [^\n]*entry leakage_power when !A&TE_B&Z: missing}
    "a disabled leakage state (!A&TE_B&Z) given the enabled state's value (!A&!TE_B&Z)"
        { string replace $t {*}[leak_span $t !A&TE_B&Z] [string range $t {*}[leak_span $t !A&!TE_B&Z]] }
        {FAIL [^\n]*leakage when !A&TE_B&Z \(pW\): liberty}
    "a leakage state without the output (!A&TE_B) in place of !A&TE_B&Z"
        { string map {{when : "!A&TE_B&Z";} {when : "!A&TE_B";}} $t }
        {FAIL [^\n]*entry leakage_power when '!A&TE_B' \(no state of the inputs A TE_B and the output Z\): extra}
    "an enabled leakage state naming the level the cell does not drive (!A&!TE_B&!Z)"
        { string map {{when : "!A&!TE_B&Z";} {when : "!A&!TE_B&!Z";}} $t }
        {FAIL [^\n]*entry leakage_power when !A&!TE_B&!Z: extra}
    "a rise_transition table added to the disable group"
        { lassign [typed_group $t TE_B three_state_disable] o c; again_as $t [block_span $t {cell_rise \(} $o] { string map {cell_rise rise_transition} $piece } }
        {FAIL [^\n]*entry timing TE_B -> Z three_state_disable rise_transition: extra}
    "the enable group's timing_type written as combinational"
        { string replace $t {*}[typed_line_span $t TE_B three_state_enable timing_type] "        timing_type : combinational;" }
        {FAIL [^\n]*entry timing TE_B -> Z three_state_enable: missing}
    "the disable group deleted"
        { cut $t [typed_group_span $t TE_B three_state_disable] }
        {FAIL [^\n]*entry timing TE_B -> Z three_state_disable: missing}
    "a disable table whose index_2 columns differ (the last column of cell_fall doubled)"
        { set_typed $t TE_B three_state_disable cell_fall [scale_rows [get_typed $t TE_B three_state_disable cell_fall] 2 6] }
        {FAIL [^\n]*TE_B -> Z three_state_disable cell_fall: row 1 \(index_1 [^)]*\) holds '[^']*', not one figure in every index_2 column}
    "a combinational group from the three_state input (TE_B -> Z) added"
        { again_as $t [typed_group_span $t TE_B three_state_enable] { string map {"timing_type : three_state_enable;" "timing_type : combinational;"} $piece } }
        {FAIL [^\n]*entry timing TE_B -> Z: extra}
}
foreach {name script pattern} $ts_cases {
    fault "resim three-state: $name fails, naming it" [list apply {{name script pattern} {
        ts_words
        set lib [ts_copy [regsub -all {[^A-Za-z0-9]+} $name _] $script]
        set out [expect_fail_with "resim" $pattern {*}[ts_resim_on $lib]]
        if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: [lindex [split $out \n] end]" }
    }} $name $script $pattern]
}
# The enable group's timing_type written as combinational: that group missing and the combinational
# group from TE_B extra, both named.
fault "resim three-state: the enable group written as combinational names both the missing enable group and the extra combinational one" {
    set lib [ts_copy enable_as_comb { string replace $t {*}[typed_line_span $t TE_B three_state_enable timing_type] "        timing_type : combinational;" }]
    set out [expect_fail_with "resim" {FAIL [^\n]*entry timing TE_B -> Z: extra} {*}[ts_resim_on $lib]]
    if {![regexp {FAIL [^\n]*entry timing TE_B -> Z three_state_enable: missing} $out]} { fail "the enable group is not named missing: $out" }
}

# The just-past and just-inside limit cases on three-state rows: an enable delay at the heavier load
# (the relative limit resim_rel binds there) and each disable table at the lighter one (resim_abs_ns binds
# where the disable time is short, resim_rel where it is not: the case says which). The enable table
# moves in the compared column alone; the disable table whole, every column alike, so both loads' rows
# fail and nothing else.
proc ts_base_rows {} {
    if {[info exists ::ts_baseline]} { return $::ts_baseline }
    set d [tl::scratch ts_base]
    file copy -force $::tlib_src $d/$::typlib
    set out [tl::expect_pass "resim on the committed typ Liberty ($::tcell)" {*}[ts_resim_on $d/$::typlib]]
    set rows {}
    foreach l [split $out \n] {
        if {[regexp {^ok   (.*): liberty (\S+) sim (\S+) diff} $l -> label lv sv]} { dict set rows $label [list $lv $sv] }
    }
    set ::ts_baseline $rows
    return $rows
}
proc ts_row {pattern} {
    set rows [ts_base_rows]
    set hits [lsearch -all -inline -glob [dict keys $rows] $pattern]
    if {[llength $hits] < 1} { error "no resim row matches '$pattern'" }
    return [list [lindex $hits 0] {*}[dict get $rows [lindex $hits 0]]]
}
# The table value that puts simulated figure SV just past (PAST 1) or just inside its limit, on SIDE:
# {limit-name target}; the absolute limit where it binds at the target, else the relative one.
proc ts_target {sv side past} {
    set eps [expr {$past ? 0.01 : -0.01}]
    set target [expr {$side eq "above" ? $sv + $::rabs * (1 + $eps) : $sv - $::rabs * (1 + $eps)}]
    if {$::rrel * $target < $::rabs} { return [list resim_abs_ns $target] }
    # |sim - T| = rel * T at T = sim / (1 - rel) above, sim / (1 + rel) below.
    set edge [expr {$side eq "above" ? $sv / (1 - $::rrel) : $sv / (1 + $::rrel)}]
    set target [expr {$side eq "above" ? $edge * (1 + $eps * $::rrel) : $edge * (1 - $eps * $::rrel)}]
    if {$::rrel * $target <= $::rabs} { error "neither limit binds at $target (sim $sv)" }
    return [list resim_rel $target]
}
foreach {side type kind j} {
    above three_state_enable cell_rise 3
    below three_state_enable cell_fall 3
    above three_state_disable cell_fall 0
    below three_state_disable cell_rise 0
} {
    foreach past {1 0} {
        set body [list apply {{side type kind j past} {
            lassign [ts_row "* TE_B -> Z $type *load index_2\\\[$j\\\]* $kind (ns)*"] label lv sv
            lassign [ts_target $sv $side $past] lname target
            set col [expr {$type eq "three_state_enable" ? $j : ""}]
            set lib [ts_copy ${type}_${kind}_${side}_$past "set_typed \$t TE_B $type $kind \[scale_rows \[get_typed \$t TE_B $type $kind\] [expr {$target / $lv}] [list $col]\]"]
            lassign [tl::run {*}[ts_resim_on $lib]] code out
            set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
            if {!$past} {
                if {$code != 0} { fail "just inside $lname ($label, table $target, sim $sv) failed: $fails" }
                return
            }
            if {$code != 1} { fail "just past $lname ($label, table $target, sim $sv): exit $code, want 1: [string range $out end-1500 end]" }
            set want [expr {$type eq "three_state_enable" ? 1 : 2}]
            if {[llength $fails] != $want} { fail "just past $lname: not the moved figure alone ($want row(s)): $fails" }
            foreach f $fails { if {![regexp "TE_B -> Z $type \[^\n\]* $kind \\(ns\\)" $f]} { fail "a row of another figure: $f" } }
        }} $side $type $kind $j $past]
        if {$past} {
            fault "resim three-state: just past its limit (resim_rel or resim_abs_ns, whichever binds), the $type $kind table $side the simulation, fails on its rows alone" $body
        } else {
            gate "resim three-state: just inside its limit (resim_rel or resim_abs_ns, whichever binds), the $type $kind table $side the simulation, passes" $body
        }
    }
}

# The greatest over the states that give an edge (resim::three_state_sims, resim::greatest_with) on
# made-up measurements of two states that give the same edge, in both orders; and the sense read from
# the levels and currents on each side of its limits.
fault "resim three-state: each table takes the greatest over the states that give its edge (unequal states, both orders), and the senses read from levels and currents" {
    set i [interp create]
    try {
        $i eval [list set ::argv0 ts_greatest]
        $i eval [list source [file join $::tl::root flow resim.tcl]]
        # Two enable copies (V = 1: Z->1) into load 0 and two disable copies (V = 1: 1->Z), states
        # B = 0 and B = 1 of a made-up other input; delays in seconds, levels in volts, currents in amps.
        set lo 0.24; set hi 0.96
        set map [list [dict create k 1 pin EN kind enable state {B 0} v 1 load 0] [dict create k 2 pin EN kind enable state {B 1} v 1 load 0] \
                      [dict create k 3 pin EN kind disable state {B 0} v 1] [dict create k 4 pin EN kind disable state {B 1} v 1]]
        set a [dict create s1 20e-12 d1 31e-12 t1 25e-12 ya1 0.0 yb1 1.2  s2 22e-12 d2 47e-12 t2 19e-12 ya2 0.0 yb2 1.2 \
                           s3 20e-12 i03 2e-4 ie3 1e-8 d3 52e-12  s4 21e-12 i04 3e-4 ie4 2e-8 d4 38e-12]
        foreach {order m} [list listed $map reversed [lreverse $map]] {
            set sims [$i eval [list resim::three_state_sims $m $a {0 3} $lo $hi 0.1]]
            set en [lmap x $sims { if {[dict get $x type] ne "three_state_enable"} continue; set x }]
            set dis [lmap x $sims { if {[dict get $x type] ne "three_state_disable" || [dict get $x load] != 3} continue; set x }]
            foreach {items kind want slew} [list $en cell_rise 0.047 0.022 $en rise_transition 0.025 0.020 $dis cell_fall 0.052 0.020] {
                set g [$i eval [list resim::greatest_with $items $kind]]
                if {abs([dict get $g $kind] - $want) > 1e-12} { fail "$order: $kind greatest [dict get $g $kind], want $want" }
                if {abs([dict get $g in_slew_for_rise] - $slew) > 1e-12} { fail "$order: $kind taken at slew [dict get $g in_slew_for_rise], want $slew (the greatest state's)" }
            }
            foreach kind {cell_fall fall_transition} {
                if {[$i eval [list resim::greatest_with $en $kind]] ne ""} { fail "$order: an enable $kind where no state gives Z->0" }
            }
            if {[$i eval [list resim::greatest_with $dis cell_rise]] ne ""} { fail "$order: a disable cell_rise where no state gives 0->Z" }
            if {[llength $dis] != 2} { fail "$order: [llength $dis] disable items at load 3, want 2 (each disable copy stands for every load)" }
        }
        # Senses: enable (levels before and after the pin falls) and disable (currents before and after
        # it rises), on each side of the level limits and of release_frac.
        set d 1e-6
        foreach {y0 y1 v want} [list 0.0 1.2 1 negative_unate [expr {$lo - $d}] [expr {$hi + $d}] 1 negative_unate \
                [expr {$lo + $d}] 1.2 1 none 0.0 [expr {$hi - $d}] 1 none 1.2 0.0 0 negative_unate 1.2 1.2 1 positive_unate \
                0.0 0.0 0 positive_unate 0.0 0.0 1 none] {
            set got [$i eval [list resim::enable_sense_of $y0 $y1 $v $lo $hi]]
            if {[lindex $got 0] ne $want} { fail "enable levels $y0, $y1 (V = $v): '$got', want $want" }
        }
        foreach {i0 i1 want} {1e-4 1e-5 positive_unate 1e-4 1.0001e-5 none -1e-4 -1e-5 positive_unate 1e-5 1e-4 negative_unate 1.0001e-5 1e-4 none 1e-4 5e-5 none} {
            set got [$i eval [list resim::disable_sense_of $i0 $i1 0.1]]
            if {[lindex $got 0] ne $want} { fail "disable currents $i0, $i1: '$got', want $want" }
        }
    } finally {
        interp delete $i
    }
}

# ---- views: the Verilog specify paths of a three-state cell (views::check_specify) ----
# The three_state input's one path of six delays (01, 10, 0z, z1, 1z, z0, as flow/verilog.tcl writes it)
# against the enable group (z1 = its cell_rise, z0 = its cell_fall, 01 and 10 the same) and the disable
# group (0z = its cell_rise, 1z = its cell_fall) of the committed typ Liberty, at the table point the
# header names; the figures read here from the file's text.
proc ts_point {t pin type kind} {
    if {$type eq ""} { set rows [get_rows $t $pin "" $kind] } else { set rows [get_typed $t $pin $type $kind] }
    return [lindex $rows 1 1]
}
# The Verilog text of the three-state cell with the TE_B line(s) LINES ({} for none).
proc ts_verilog {lines} {
    return "// header: delays at index_1\[1\], index_2\[1\] (0-based)\n`celldefine\nmodule $::tcell (Z, A, TE_B);\n\toutput Z;\n\tinput A, TE_B;\n\tnotif0 (Z, A, TE_B);\n\tspecify\n\t\t(A => Z) = ($::ts_a);\n[join $lines \n]\n\tendspecify\nendmodule\n`endcelldefine\n"
}
# {checked problems} of views::check_specify on VTEXT and the committed typ Liberty, in a child
# interpreter.
proc ts_specify {vtext} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 ts_specify]
        $i eval [list source [file join $::tl::root flow views.tcl]]
        set n [$i eval [list views::check_specify $vtext [$i eval [list liberty::read $::tlib_src]]]]
        return [list $n [$i eval {set views::problems}]]
    } finally {
        interp delete $i
    }
}
proc ts_specify_setup {} {
    if {$::tcell eq ""} { error "the spec's pins table has no cell with a three_state input" }
    set t [tl::read_file $::tlib_src]
    lassign [block_at $t "\n *cell \\($::tcell\\) *\\\{"] s o e
    set body [string range $t $o $e]
    set ::ts_a "[ts_point $body A "" cell_rise], [ts_point $body A "" cell_fall]"
    set z1 [ts_point $body TE_B three_state_enable cell_rise]; set z0 [ts_point $body TE_B three_state_enable cell_fall]
    set d0z [ts_point $body TE_B three_state_disable cell_rise]; set d1z [ts_point $body TE_B three_state_disable cell_fall]
    return [list $z1 $z0 $d0z $d1z]
}
gate "views: the three-state cell's six-delay TE_B path equals its enable and disable groups' figures" {
    lassign [ts_specify_setup] z1 z0 d0z d1z
    lassign [ts_specify [ts_verilog [list "\t\t(TE_B => Z) = ($z1, $z0, $d0z, $z1, $d1z, $z0);"]]] n p
    if {[llength $p]} { fail "problems: $p" }
    if {$n != 8} { fail "$n specify delays checked, want 8 (A => Z two, TE_B => Z six)" }
}
foreach {name script pattern} {
    "the 0z delay (disable cell_rise) changed"
        { list "\t\t(TE_B => Z) = ($z1, $z0, [expr {$d0z * 2}], $z1, $d1z, $z0);" }
        {the three_state_disable group's cell_rise is}
    "the 0z and 1z delays swapped (disable edges)"
        { list "\t\t(TE_B => Z) = ($z1, $z0, $d1z, $z1, $d0z, $z0);" }
        {the three_state_disable group's cell_(rise|fall) is}
    "the 01 delay (repeating z1, the enable cell_rise) changed"
        { list "\t\t(TE_B => Z) = ([expr {$z1 * 2}], $z0, $d0z, $z1, $d1z, $z0);" }
        {the three_state_enable group's cell_rise is}
    "the z1 and z0 delays swapped (enable edges)"
        { list "\t\t(TE_B => Z) = ($z0, $z1, $d0z, $z0, $d1z, $z1);" }
        {the three_state_enable group's cell_(rise|fall) is}
    "the TE_B path left out"
        { list }
        {1 specify paths for 3 timing groups}
    "the TE_B path given twice"
        { list "\t\t(TE_B => Z) = ($z1, $z0, $d0z, $z1, $d1z, $z0);" "\t\t(TE_B => Z) = ($z1, $z0, $d0z, $z1, $d1z, $z0);" }
        {two specify paths for one timing group}
    "the TE_B path with two delays (the enable group's)"
        { list "\t\t(TE_B => Z) = ($z1, $z0);" }
        {matches no timing group}
} {
    fault "views: the three-state cell's Verilog with $name fails, naming it" [list apply {{script pattern} {
        lassign [ts_specify_setup] z1 z0 d0z d1z
        set lines [eval $script]
        lassign [ts_specify [ts_verilog $lines]] n p
        if {![regexp -- $pattern [join $p " | "]]} { fail "no problem matching '$pattern': $p" }
    }} $script $pattern]
}

# ---- the settled output before each input edge of an arc (resim_settled_frac) ----

# A planted patch puts the second edge 0.8 ns after the first whatever the load: the copy's resim fails
# on the committed typ Liberty, naming the unsettled output at the heavier load, and on nothing else.
fault "resim: planted patch resim-short-window.patch (an arc's second edge too soon for the heavier load) fails, naming the unsettled output" {
    set d [tl::source_copy resim_short_window]
    tl::apply_patch resim-short-window.patch $d
    set s [tl::scratch resim_short_window_lib]
    file copy -force [file join $::tl::root lib $::typlib] $s/
    set out [expect_fail_with "patched resim" {FAIL [^\n]*load index_2\[3\][^\n]*: the output sat at [^\n]* before the input's second edge[^\n]*the window was too short} \
        $::tclsh $d/flow/resim.tcl -root $d -cell $::cell -corner $::typ -lib $s/$::typlib -build $::vb -report $s/report.txt]
    foreach f [lsearch -all -inline -glob [split $out \n] "FAIL *"] {
        if {![string match "*the window was too short*" $f] && ![string match "*(ns)*" $f]} { fail "a row of another kind: $f" }
    }
}
# The settle row on each side of the limit, at each rail, at each corner.
fault "resim: an output just past resim_settled_frac from a rail before an edge fails its row, just inside passes, at each rail and corner" {
    set i [interp create]
    try {
        $i eval [list set ::argv0 settle_row]
        $i eval [list source [file join $::tl::root flow resim.tcl]]
        foreach r [spec::table corners] {
            set vs [dict get $r supply_v]
            set lim [expr {[spec::limit resim_settled_frac] * $vs}]
            foreach {y want} [list [expr {$lim * 0.99}] 1 [expr {$lim * 1.01}] 0 [expr {$vs - $lim * 0.99}] 1 [expr {$vs - $lim * 1.01}] 0 0.0 1 $vs 1] {
                $i eval {set resim::rows {}}
                set got [$i eval [list resim::settle_row "case" $y second $vs $lim]]
                set rows [$i eval {set resim::rows}]
                if {$got != $want} { fail "[dict get $r corner]: level $y V (limit $lim V from a rail): gave $got, want $want" }
                if {[llength $rows] != 1 || [string match "FAIL *" [lindex $rows 0]] != !$want} { fail "[dict get $r corner]: level $y V: rows $rows" }
            }
        }
    } finally {
        interp delete $i
    }
}

# ---- the settled output of a three-state cell's enable copies (resim_settled_frac) ----

# Planted patches on the enable copies alone, each run on the committed typ Liberty of the three-state
# cell: the pin's second edge 1 ns after its first (the heavier load's output has not reached the level
# the cell drives), and the floating output started 1.5 x resim_settled_frac of the supply off the rail
# opposite that level. Each fails on its settle rows and on nothing else.
foreach {patch edge why loads} {
    resim-short-enable-window.patch second "the output had not reached the level the cell drives" {3}
    resim-enable-start-off-rail.patch first "the floating output did not start at the rail opposite the one the cell drives" {0 3}
} {
    fault "resim three-state: planted patch $patch fails, naming each enable copy's output that sat off its rail before the pin's $edge edge" [list apply {{patch edge why loads} {
        if {$::tcell eq ""} { fail "the spec's pins table has no cell with a three_state input" }
        set name [file rootname $patch]
        set d [tl::source_copy $name]
        tl::apply_patch $patch $d
        set s [tl::scratch ${name}_lib]
        file copy -force $::tlib_src $s/
        set row "FAIL \[^\n\]* TE_B -> Z three_state_enable when \[^\n\]*: the output sat at \[^\n\]* before the input's $edge edge, \[^\n\]*resim_settled_frac\[^\n\]*: $why"
        set out [expect_fail_with "patched resim" $row \
            $::tclsh $d/flow/resim.tcl -root $d -cell $::tcell -corner $::typ -lib $s/$::typlib -build $::vb -report $s/report.txt]
        set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
        foreach f $fails { if {![regexp -- $row $f]} { fail "a row of another kind: $f" } }
        # Both states of A (the level the cell drives is 1, then 0) at each load named.
        foreach j $loads {
            foreach w {!A A} {
                if {![llength [lsearch -all -glob $fails "* three_state_enable when $w, load index_2\\\[$j\\\] *"]]} { fail "no failed row when $w at load index_2\[$j\]: $fails" }
            }
        }
    }} $patch $edge $why $loads]
}

# resim::settle_row with a rail and resim::enable_settle_rows on made-up measurements: each enable copy's
# level before the pin's first edge judged against the rail opposite the one the cell drives, before its
# second against that level; just past resim_settled_frac of the supply fails, just inside passes, at
# each rail, each edge and each corner; a level at the other rail fails whatever its distance to a rail;
# a disable copy gives no settle row.
fault "resim three-state: an enable copy's output just past resim_settled_frac from its rail before either edge of the pin fails its row, just inside passes, at each rail and corner" {
    set i [interp create]
    try {
        $i eval [list set ::argv0 enable_settle]
        $i eval [list source [file join $::tl::root flow resim.tcl]]
        foreach r [spec::table corners] {
            set vs [dict get $r supply_v]
            set lim [expr {[spec::limit resim_settled_frac] * $vs}]
            foreach rail [list 0.0 $vs] {
                set in [expr {$rail == 0 ? 1 : -1}]
                foreach {y want} [list [expr {$rail + $in * $lim * 0.99}] 1 [expr {$rail + $in * $lim * 1.01}] 0 $rail 1 \
                        [expr {$rail - $in * $lim * 1.01}] 0 [expr {$vs - $rail}] 0] {
                    foreach edge {first second} {
                        $i eval {set resim::rows {}}
                        set got [$i eval [list resim::settle_row "case" $y $edge $vs $lim $rail "why"]]
                        set rows [$i eval {set resim::rows}]
                        if {$got != $want} { fail "[dict get $r corner]: level $y V before the $edge edge, rail $rail V (limit $lim V): gave $got, want $want" }
                        if {[llength $rows] != 1 || [string match "FAIL *" [lindex $rows 0]] != !$want} { fail "[dict get $r corner]: level $y V, rail $rail V: rows $rows" }
                        if {!$want && ![string match "*before the input's $edge edge*: why" [lindex $rows 0]]} { fail "the row does not name the edge and the reason: $rows" }
                    }
                }
            }
            # Two enable copies (V = 1, V = 0) and one disable copy. Copy 1 (V = 1) starts at 0 V and is
            # driven to VS; copy 2 (V = 0) starts at VS and is driven to 0 V. Each level in turn moved
            # just past the limit toward the middle.
            set map [list [dict create k 1 pin EN kind enable state {B 0} v 1 load 0] [dict create k 2 pin EN kind enable state {B 1} v 0 load 3] \
                          [dict create k 3 pin EN kind disable state {B 0} v 1]]
            set good [dict create ya1 0.0 yb1 $vs ya2 $vs yb2 0.0 i03 1e-4 ie3 1e-9]
            set past [expr {$lim * 1.01}]; set inside [expr {$lim * 0.99}]
            foreach {key move edge} [list ya1 $past first yb1 -$past second ya2 -$past first yb2 $past second \
                    "" 0 "" ya1 $inside "" yb2 $inside ""] {
                set a $good
                if {$key ne ""} { dict set a $key [expr {[dict get $good $key] + $move}] }
                $i eval {set resim::rows {}}
                $i eval [list resim::enable_settle_rows $map $a $vs $lim tag Z {0.001 0.01 0.02 0.04}]
                set rows [$i eval {set resim::rows}]
                if {[llength $rows] != 4} { fail "[dict get $r corner]: [llength $rows] rows for two enable copies, want 4 (two each, none for the disable copy): $rows" }
                set fails [lsearch -all -inline -glob $rows "FAIL *"]
                if {$edge eq ""} {
                    if {[llength $fails]} { fail "[dict get $r corner]: [expr {$key eq "" ? "rail levels" : "$key just inside"}] failed: $fails" }
                    continue
                }
                set copy [string index $key end]
                set w [expr {$copy == 1 ? "!B" : "B"}]
                if {[llength $fails] != 1 || ![string match "FAIL tag EN -> Z three_state_enable when $w, load index_2\\\[[expr {$copy == 1 ? 0 : 3}]\\\]*before the input's $edge edge*" [lindex $fails 0]]} {
                    fail "[dict get $r corner]: $key just past the limit: failed rows $fails"
                }
            }
        }
    } finally {
        interp delete $i
    }
}
