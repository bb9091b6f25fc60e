# Views gate (flow/views.tcl) and the independent re-simulation (flow/resim.tcl): the product passes;
# damaged copies of the committed views and of the Liberty fail, each for its own reason; values just
# inside each limit pass and just past it fail, on each side.
source [file join $::tl::root flow liberty.tcl]

set cells [char::project_cells]
set cell [lindex $cells 0]
set corners [char::corners]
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

# ---- editing Liberty text ----

# {start open close} of the first brace block whose head matches RE at or after FROM.
proc block_at {text re {from 0}} {
    if {![regexp -indices -start $from -- $re $text m]} { error "no block matching $re after $from" }
    set open [string first "\{" $text [lindex $m 1]]
    set depth 0
    for {set k $open} {$k < [string length $text]} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [list [lindex $m 0] $open $k] } }
    }
    error "block $re not closed"
}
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

# The least and greatest leakage states of the committed typ Liberty.
proc leak_extremes {path} {
    set vals {}
    foreach {- v w} [regexp -all -inline {value : ([^;]+);\s*when : "([^"]+)";} [tl::read_file $path]] { lappend vals [list $w $v] }
    set s [lsort -real -index 1 $vals]
    return [list [lindex $s 0 0] [lindex $s end 0]]
}

# ---- the product ----

gate "views gate passes on the committed views against copies of the regenerated ones" {
    set out [tl::expect_pass "views" {*}[views_on [file join $::tl::root lib]]]
    if {![regexp {VERDICT: pass views} $out]} { fail "no pass verdict: $out" }
}

# Baseline re-simulation of the committed typ Liberty: its rows give the simulated figures the limit
# cases below are built around.
set base_dir [tl::scratch resim_base]
file copy -force [file join $::tl::root lib $typlib] $base_dir/
set base_rows {}
gate "resim passes on the committed typ Liberty" {
    set out [tl::expect_pass "resim" {*}[resim_on $::base_dir/$::typlib]]
    foreach l [split $out \n] {
        if {[regexp {^ok   (.*): liberty (\S+) sim (\S+) diff} $l -> label lv sv]} { dict set ::base_rows $label [list $lv $sv] }
    }
    if {![dict size $::base_rows]} { fail "no comparison rows in the resim output" }
}
proc base_row {pattern} {
    set hits [lsearch -all -inline -glob [dict keys $::base_rows] $pattern]
    if {[llength $hits] != 1} { error "[llength $hits] resim rows match '$pattern'" }
    return [list [lindex $hits 0] {*}[dict get $::base_rows [lindex $hits 0]]]
}

# ---- views: damaged committed copies ----

fault "damage.liberty_delay: views: a Liberty delay halved in the committed copy fails" {
    set d [committed_copy delay_halved]
    edit $d/$::typlib {
        set r [get_rows $t A0 "" cell_rise]
        lset r 2 3 [expr {[lindex $r 2 3] / 2.0}]
        set_rows $t A0 "" cell_rise $r
    }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*cell_rise*" $out]} { fail "the failure does not name cell_rise: $out" }
}

fault "views: rise and fall transitions swapped in the committed copy fail" {
    set d [committed_copy transition_swap]
    edit $d/$::typlib {
        set r [get_rows $t A0 "" rise_transition]; set f [get_rows $t A0 "" fall_transition]
        set t [set_rows $t A0 "" rise_transition $f]
        set_rows $t A0 "" fall_transition $r
    }
    tl::expect_fail "views" {*}[views_on $d]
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
    move_entries $d/$::typlib [list cell_rise 6 6 rel [expr {$rel * 0.98}] cell_fall 6 6 rel [expr {-$rel * 0.98}] \
        rise_transition 0 0 abs [expr {$abs * 0.98}] fall_transition 0 0 abs [expr {-$abs * 0.98}]]
    tl::expect_pass "views" {*}[views_on $d]
}

fault "views: a leakage group missing from the committed copy fails" {
    set d [committed_copy group_missing]
    edit $d/$::typlib { regsub {leakage_power \(\) \{\s*value : [^;]+;\s*when : "[^"]+";\s*\}\n} $t "" }
    set out [tl::expect_fail "views" {*}[views_on $d]]
    if {![string match "*not in the committed one*" $out]} { fail "the failure does not say what is missing: $out" }
}

fault "views: a number missing from one table row of the committed copy fails" {
    set d [committed_copy number_missing]
    edit $d/$::typlib {
        set r [get_rows $t A1 "" cell_fall]
        lset r 0 [lrange [lindex $r 0] 0 end-1]
        set_rows $t A1 "" cell_fall $r
    }
    tl::expect_fail "views" {*}[views_on $d]
}

fault "views: a truncated committed Liberty fails" {
    set d [committed_copy truncated]
    edit $d/$::typlib { string range $t 0 [expr {[string length $t] / 2}] }
    tl::expect_fail "views" {*}[views_on $d]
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
    tl::expect_fail "views" $::tclsh [file join $::tl::root flow views.tcl] -build $b -committed [file join $::tl::root lib]
}

fault "views: a missing ngspice fails (the re-simulation cannot run)" {
    set d [tl::scratch views_no_ngspice]
    file mkdir $d/bin
    file link -symbolic $d/bin/tclsh $::tclsh
    set out [tl::expect_fail "views" env PATH=$d/bin {*}[views_on [file join $::tl::root lib]]]
    if {![string match "*ngspice*" $out]} { fail "the failure does not name ngspice: $out" }
}

# ---- the independent re-simulation: each entry type, each kind of damage ----

proc resim_copy {name script} {
    set d [tl::scratch $name]
    file copy -force [file join $::tl::root lib $::typlib] $d/
    edit $d/$::typlib $script
    return $d/$::typlib
}

fault "resim: a delay table doubled fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy delay_x2 { set_rows $t A0 "" cell_rise [scale_rows [get_rows $t A0 "" cell_rise] 2] }]]
}
fault "resim: a transition table doubled fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy tran_x2 { set_rows $t S "" fall_transition [scale_rows [get_rows $t S "" fall_transition] 2] }]]
}
fault "resim: a capacitance doubled fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy cap_x2 { set_attr_in $t {pin \(A1\)} capacitance {expr {$x * 2}} }]]
}
fault "resim: a leakage state doubled fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy leak_x2 { set_attr_in $t {leakage_power \(\)} value {expr {$x * 2}} }]]
}
fault "resim: cell_rise and cell_fall swapped (edge) fails" {
    set out [tl::expect_fail "resim" {*}[resim_on [resim_copy delay_edge {
        set r [get_rows $t A0 "" cell_rise]; set f [get_rows $t A0 "" cell_fall]
        set_rows [set_rows $t A0 "" cell_rise $f] A0 "" cell_fall $r
    }]]]
    if {![regexp {FAIL [^\n]*A0 -> X[^\n]*cell_(rise|fall)} $out]} { fail "no failing A0 delay row: $out" }
}
fault "resim: rise_transition and fall_transition swapped (edge) fails" {
    set out [tl::expect_fail "resim" {*}[resim_on [resim_copy tran_edge {
        set r [get_rows $t A1 "" rise_transition]; set f [get_rows $t A1 "" fall_transition]
        set_rows [set_rows $t A1 "" rise_transition $f] A1 "" fall_transition $r
    }]]]
    if {![regexp {FAIL [^\n]*A1 -> X[^\n]*_transition} $out]} { fail "no failing A1 transition row: $out" }
}
fault "resim: the senses of the two S groups swapped fails" {
    set out [tl::expect_fail "resim" {*}[resim_on [resim_copy sense_swap {
        string map {"timing_sense : positive_unate;" "timing_sense : negative_unate;" "timing_sense : negative_unate;" "timing_sense : positive_unate;"} $t
    }]]]
    if {![string match "*timing_sense*the simulation shows*" $out]} { fail "no failing sense row: $out" }
}
fault "resim: the `when` states of the two S groups swapped fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy when_swap {
        string map {{when : "(!A0 * A1)";} {when : "(A0 * !A1)";} {when : "(A0 * !A1)";} {when : "(!A0 * A1)";}} $t
    }]]
}
fault "resim: a capacitance range with least and greatest swapped (min for max) fails" {
    set out [tl::expect_fail "resim" {*}[resim_on [resim_copy range_swap {
        lassign [block_at $t {pin \(S\)}] s o c
        set a [expr {[string first "rise_capacitance_range (" $t $o] + [string length "rise_capacitance_range ("]}]
        set e [expr {[string first ")" $t $a] - 1}]
        lassign [split [string map {" " ""} [string range $t $a $e]] ,] lo hi
        string replace $t $a $e "$hi, $lo"
    }]]]
    if {![string match "*rise_capacitance_range*" $out]} { fail "no failing range row: $out" }
}
fault "resim: the S group with no `when` holding the least of the states (min for max) fails" {
    tl::expect_fail "resim" {*}[resim_on [resim_copy default_least {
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
    tl::expect_fail "resim" {*}[resim_on [resim_copy leak_swap "[list set lo $lo]; [list set hi $hi]; swap_leakage \$t \$lo \$hi"]]
}
fault "resim: a missing extracted netlist fails" {
    set b [tl::scratch resim_nonetlist]
    tl::expect_fail "resim" $::tclsh [file join $::tl::root flow resim.tcl] -cell $::cell -corner $::typ -build $b -report $b/r.txt
}

# Limits resim_rel (a large delay: the relative limit binds) and resim_abs_ns (a small transition: the
# absolute one binds), just past and just inside, with the table above and below the simulation. Only
# the column of the compared load is moved, so no other comparison changes.
set rrel [spec::limit resim_rel]
set rabs [spec::limit resim_abs_ns]
proc resim_case {name pattern kind bind side past} {
    lassign [base_row $pattern] label lv sv
    set j [expr {[regexp {index_2\[(\d+)\]} $label -> j] ? $j : [error "no load index in '$label'"]}]
    set eps [expr {$past ? 0.01 : -0.01}]
    if {$bind eq "rel"} {
        # |sim - T| = rel * T at T = sim / (1 - rel) above, sim / (1 + rel) below.
        set edge [expr {$side eq "above" ? $sv / (1 - $::rrel) : $sv / (1 + $::rrel)}]
        set target [expr {$side eq "above" ? $edge * (1 + $eps * $::rrel) : $edge * (1 - $eps * $::rrel)}]
        if {$::rrel * $target <= $::rabs} { error "$label: the relative limit does not bind" }
    } else {
        set target [expr {$side eq "above" ? $sv + $::rabs * (1 + $eps) : $sv - $::rabs * (1 + $eps)}]
        if {$::rrel * $target >= $::rabs} { error "$label: the absolute limit does not bind" }
    }
    set pin [lindex [regexp -inline { (\w+) -> } $label] 1]
    set f [expr {$target / $lv}]
    set lib [resim_copy $name "[list set pin $pin]; [list set kind $kind]; [list set f $f]; [list set j $j]
        set_rows \$t \$pin {} \$kind \[scale_rows \[get_rows \$t \$pin {} \$kind\] \$f \$j\]"]
    if {!$past} { return [tl::expect_pass "resim $name" {*}[resim_on $lib]] }
    set out [tl::expect_fail "resim $name" {*}[resim_on $lib]]
    # Exactly one comparison fails: the moved one.
    set fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]
    if {[llength $fails] != 1 || ![string match "*$pin -> *index_2\\\[$j\\\]* $kind *" [lindex $fails 0]]} { fail "not the moved figure alone: $fails" }
    return $out
}
foreach {bind pattern kind} {
    rel "* A0 -> X positive_unate, load index_2\\[3\\]* cell_rise *" cell_rise
    abs "* A0 -> X positive_unate, load index_2\\[0\\]* rise_transition *" rise_transition
} {
    foreach side {above below} {
        fault "resim: $kind just past resim_[expr {$bind eq "rel" ? "rel" : "abs_ns"}], table $side the simulation, fails" \
            [list resim_case ${bind}_${side}_past $pattern $kind $bind $side 1]
        gate "resim: $kind just inside resim_[expr {$bind eq "rel" ? "rel" : "abs_ns"}], table $side the simulation, passes" \
            [list resim_case ${bind}_${side}_inside $pattern $kind $bind $side 0]
    }
}
