# Characterization (flow/char.tcl, flow/charlib.tcl) and the min/mean/max figures it and the reports
# write. The product checks read build/char/*/*/results.tcl as the char stage left them; every expected
# value below is computed by this file's own code (own states, own function evaluation, own min, mean and
# greatest), from the specification and the cells' functions, never by the characterizer's procedures.
source [file join $::tl::root flow charlib.tcl]

# ---- this file's own helpers (none calls the code under test) ----

proc read_case {name} {
    set out {}
    foreach l [split [tl::read_file [file join $::tl::root tests cases $name]] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        lappend out [string trim $l]
    }
    return $out
}

source [file join $::tl::root tests own_function.tcl]
proc supply_of {corner} { return [spec::value corners $corner supply_v] }

# A source copy with table NAME emptied in its docs/spec.md.
proc copy_without_table {tag name} {
    set d [tl::source_copy $tag]
    tl::empty_table $d/docs/spec.md $name
    return $d
}
# Runs SCRIPT of the source copy D with ARGS; the run must fail with exit 1 and a line matching PATTERN.
proc expect_step_fail {d script pattern args} {
    lassign [tl::run [info nameofexecutable] [file join $d flow $script] {*}$args] code out
    if {$code != 1} { error "$script $args: exit $code, expected 1:\n[string range $out end-1500 end]" }
    if {![regexp -line -- $pattern $out]} { error "$script $args failed, but not for the reason /$pattern/:\n[string range $out end-1500 end]" }
    return $out
}
# The verdict file a run wrote under DIR/results (error unless it is a fail matching PATTERN).
proc expect_fail_file {dir pattern} {
    set f [file join $dir results char.fail]
    if {![file exists $f]} { error "no $f written" }
    if {[file exists [file join $dir results char.pass]]} { error "a char.pass was written beside the fail" }
    set t [tl::read_file $f]
    if {![regexp -- $pattern $t]} { error "$f: '[string trim $t]' does not match /$pattern/" }
}

# ---- min / mean / max procs on made-up inputs (tests/cases), in both orders ----

# Runs every check of the min/max/worst procs of the sources under ROOT (the repository, or a patched
# copy), in a child interpreter; an error names the first check that failed.
proc check_minmax {root} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 check_minmax]
        $i eval [list source [file join $root flow charlib.tcl]]
        $i eval [list source [file join $root flow resim.tcl]]
        set leak {}
        foreach l [read_case minmax_leakage.txt] { lappend leak [lindex $l 0] [lindex $l 1] }
        set rev {}
        foreach {w v} [lreverse $leak] { lappend rev $v $w }
        foreach {order per} [list listed $leak reversed $rev] {
            set s [$i eval [list char::leakage_summary $per]]
            foreach {k want} {min 101.5 max 412.25 min_state A0&A1&!S max_state !A0&A1&S} {
                if {[dict get $s $k] ne $want} { error "char::leakage_summary ($order): $k is [dict get $s $k], want $want" }
            }
            if {abs([dict get $s mean] - 246.65625) > 1e-9} { error "char::leakage_summary ($order): mean [dict get $s mean]" }
        }
        set caps [read_case minmax_capacitance.txt]
        foreach {order vals} [list listed $caps reversed [lreverse $caps]] {
            set s [$i eval [list char::min_mean_max $vals]]
            if {[dict get $s min] != 0.0031 || [dict get $s max] != 0.0059 || abs([dict get $s mean] - 0.0045) > 1e-12} {
                error "char::min_mean_max ($order): $s"
            }
            set lg [$i eval [list resim::least_greatest $vals]]
            if {$lg ne {0.0031 0.0059}} { error "resim::least_greatest ($order): $lg" }
            set items [lmap v $vals {dict create value $v}]
            set g [$i eval [list resim::greatest_of $items value]]
            if {[dict get $g value] != 0.0059} { error "resim::greatest_of ($order): [dict get $g value]" }
        }
        set rows [read_case minmax_tables.txt]
        set a [lrange $rows 0 1]; set b [lrange $rows 2 3]; set want [lrange $rows 4 5]
        foreach {order tabs} [list listed [list $a $b] reversed [list $b $a]] {
            set got [$i eval [list char::table_max $tabs]]
            foreach gr $got wr $want { foreach x $gr y $wr { if {$x != $y} { error "char::table_max ($order): $got, want $want" } } }
        }
    } finally {
        interp delete $i
    }
}

gate "min, mean, max and entry-wise greatest procs on made-up inputs, both orders" {
    check_minmax $::tl::root
}

fault "patch.leak_least: planted patch leakage-least.patch (worst-state leakage reported as the least) fails the min/max checks" {
    set d [tl::source_copy leakage_least]
    tl::apply_patch leakage-least.patch $d
    if {![catch {check_minmax $d} msg]} { fail "the min/max checks passed on the patched copy" }
    if {![string match "*char::leakage_summary*max is 101.5, want 412.25*" $msg]} { fail "the checks failed, but not on the swapped max: $msg" }
    puts "the min/max checks failed on the patched copy, as they must: $msg"
}

# ---- the product: every figure of every cell and corner, against this file's own expectations ----

gate "char results: exactly the entries the spec and the functions name (leakage states, input capacitances, arcs with when and sense, a three-state cell's enable and disable arcs), every figure numeric, every summary the states' own min, mean and max" {
    set cells [spec::cells]
    set corners [spec::corners]
    set idx1 [spec::value liberty index_1_slew_ns]
    foreach cell $cells {
        lassign [own_pins $cell] ins out expr
        set want_states [ts_leak_whens $cell]
        set want_arcs [lsort [ts_comb_arcs $cell]]
        regexp {_(\d+)$} $cell -> drive
        set idx2 [spec::value liberty index_2_load_pf_x$drive]
        foreach corner $corners {
            set r [char::read_results $::tl::build $cell $corner]
            set tag "$cell $corner"
            if {[dict get $r netlist source] ne "extracted"} { fail "$tag: made from a [dict get $r netlist source] netlist" }
            if {[dict get $r index_1] ne $idx1 || [dict get $r index_2] ne $idx2} { fail "$tag: indices [dict get $r index_1] / [dict get $r index_2], the spec's $idx1 / $idx2" }
            # Leakage: every input state once.
            set leak [dict get $r leakage]
            if {[lsort [dict keys $leak]] ne [lsort $want_states]} { fail "$tag: leakage states [dict keys $leak], want $want_states" }
            dict for {w v} $leak { if {![string is double -strict $v] || $v <= 0} { fail "$tag: leakage $w = '$v'" } }
            set vals [dict values $leak]
            set s [dict get $r leakage_summary]
            set lo [lindex [lsort -real $vals] 0]; set hi [lindex [lsort -real $vals] end]
            if {[dict get $s min] != $lo || [dict get $s max] != $hi || abs([dict get $s mean] - [own_mean $vals]) > 1e-9 * $hi} {
                fail "$tag: leakage summary $s, the states give min $lo, mean [own_mean $vals], max $hi"
            }
            if {[dict get $leak [dict get $s min_state]] != $lo || [dict get $leak [dict get $s max_state]] != $hi} { fail "$tag: min/max states [dict get $s min_state] / [dict get $s max_state] do not hold $lo / $hi" }
            # Capacitance: every input, both edges, every state of the other inputs.
            if {[lsort [dict keys [dict get $r capacitance]]] ne [lsort $ins]} { fail "$tag: capacitance of [dict keys [dict get $r capacitance]], want $ins" }
            foreach pin $ins {
                set want_other [lmap s [own_states [lsearch -all -inline -not -exact $ins $pin]] {own_when $s}]
                foreach e {rise fall} {
                    set per [dict get $r capacitance $pin $e]
                    if {[lsort [dict keys $per]] ne [lsort $want_other]} { fail "$tag $pin $e: states [dict keys $per], want $want_other" }
                    set v [dict values $per]
                    foreach x $v { if {![string is double -strict $x] || $x <= 0} { fail "$tag $pin $e: '$x'" } }
                    set cs [dict get $r capacitance $pin ${e}_summary]
                    set lo [lindex [lsort -real $v] 0]; set hi [lindex [lsort -real $v] end]
                    if {[dict get $cs min] != $lo || [dict get $cs max] != $hi || abs([dict get $cs mean] - [own_mean $v]) > 1e-9 * $hi} {
                        fail "$tag $pin $e: summary $cs, the states give min $lo, mean [own_mean $v], max $hi"
                    }
                }
            }
            # Arcs: exactly the function's, each with four full tables.
            set got_arcs [lsort [lmap a [dict get $r arcs] {list [dict get $a pin] [dict get $a when] [dict get $a sense]}]]
            if {$got_arcs ne $want_arcs} { fail "$tag: arcs $got_arcs, the function gives $want_arcs" }
            foreach a [dict get $r arcs] {
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set t [dict get $a tables $kind]
                    if {[llength $t] != [llength $idx1]} { fail "$tag [dict get $a pin] $kind: [llength $t] rows" }
                    foreach row $t {
                        if {[llength $row] != [llength $idx2]} { fail "$tag [dict get $a pin] $kind: a row of [llength $row]" }
                        foreach v $row { if {![string is double -strict $v] || $v <= 0} { fail "$tag [dict get $a pin] $kind: entry '$v'" } }
                        # More load, more delay and transition.
                        if {[lindex $row end] <= [lindex $row 0]} { fail "$tag [dict get $a pin] $kind: does not grow with load: $row" }
                    }
                }
            }
            # A three-state cell's enable and disable arcs: one per state of the other inputs, each with
            # the tables its edge gives; enable tables grow with load, a disable table holds one figure
            # across every index_2 column (the output is held: the load does not enter).
            set want_ts [lsort [ts_arcs $cell]]
            set ts_got [expr {[dict exists $r three_state_arcs] ? [dict get $r three_state_arcs] : {}}]
            if {[dict get $r three_state] ne [ts_input $cell]} { fail "$tag: three_state '[dict get $r three_state]', the spec's '[ts_input $cell]'" }
            set got_ts [lsort [lmap a $ts_got {list [dict get $a kind] [dict get $a pin] [dict get $a sense] [dict get $a when] [dict get $a value]}]]
            if {$got_ts ne $want_ts} { fail "$tag: three-state arcs $got_ts, the function gives $want_ts" }
            foreach a $ts_got {
                set kinds [ts_kinds [dict get $a kind] [dict get $a value]]
                if {[lsort [dict keys [dict get $a tables]]] ne [lsort $kinds]} { fail "$tag [dict get $a kind] when [dict get $a when]: tables [dict keys [dict get $a tables]], want $kinds" }
                foreach kind $kinds {
                    set t [dict get $a tables $kind]
                    if {[llength $t] != [llength $idx1]} { fail "$tag [dict get $a kind] $kind: [llength $t] rows" }
                    foreach row $t {
                        if {[llength $row] != [llength $idx2]} { fail "$tag [dict get $a kind] $kind: a row of [llength $row]" }
                        foreach v $row { if {![string is double -strict $v]} { fail "$tag [dict get $a kind] $kind: entry '$v'" } }
                        if {[dict get $a kind] eq "disable"} {
                            if {[llength [lsort -unique -real $row]] != 1} { fail "$tag disable $kind: the row differs across the loads: $row" }
                        } elseif {[lindex $row end] <= [lindex $row 0]} { fail "$tag enable $kind: does not grow with load: $row" }
                        if {[string match *transition $kind]} { foreach v $row { if {$v <= 0} { fail "$tag [dict get $a kind] $kind: transition $v" } } }
                    }
                }
            }
        }
    }
}

gate "char decks measure at the spec's thresholds: delay_threshold_pct, slew_lower_pct and slew_upper_pct of each corner's supply" {
    foreach cell [spec::cells] {
        foreach corner [spec::corners] {
            set v [supply_of $corner]
            set want [dict create]
            foreach {k row} {delay delay_threshold_pct lower slew_lower_pct upper slew_upper_pct} { dict set want $k [expr {[spec::value liberty $row] * $v / 100.0}] }
            set deck [tl::read_file [file join $::tl::build char $cell $corner arc0_slew0 deck.sp]]
            if {![regexp -line {^\.meas tran in_slew_1 trig v\(in\) val=(\S+) rise=1 targ v\(in\) val=(\S+) rise=1} $deck -> lo hi]} { fail "$cell $corner: no in_slew_1 line" }
            if {![regexp -line {^\.meas tran delay_1_0 trig v\(in\) val=(\S+) rise=1 targ v\(o0\) val=(\S+) } $deck -> d1 d2]} { fail "$cell $corner: no delay_1_0 line" }
            foreach {got k} [list $lo lower $hi upper $d1 delay $d2 delay] {
                if {abs($got - [dict get $want $k]) > 1e-12} { fail "$cell $corner: measures at $got V, the spec's $k threshold is [dict get $want $k] V" }
            }
        }
    }
}

gate "char gate result is a pass" {
    set p [file join $::tl::build results char.pass]
    if {![file exists $p]} { fail "no $p (run the char stage: make char)" }
}

# ---- the thresholds come from the spec: other percentages give other levels ----

gate "char: decks follow the spec's thresholds when they change (30/45/70 % in an edited copy of the spec)" {
    set d [tl::scratch thresholds]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    foreach {row pct} {delay_threshold_pct 45 slew_lower_pct 30 slew_upper_pct 70} {
        if {![regsub "\\| $row \\| \[0-9.\]+ \\|" $spec "| $row | $pct |" spec]} { fail "no row $row in the spec" }
    }
    tl::write_file $d/spec.md $spec
    set cell [lindex [spec::cells] 0]
    set corner [lindex [spec::corners] 0]
    set v [supply_of $corner]
    set i [interp create]
    try {
        $i eval [list source [file join $::tl::root flow charlib.tcl]]
        $i eval [list spec::set_file $d/spec.md]
        set nl [$i eval [list char::netlist $cell project $::tl::build]]
        # A linear edge: the plan only writes decks, nothing is simulated.
        set shape {rise {-0.8333333 0.0 0.8333333 1.0} fall {-0.8333333 0.0 0.8333333 1.0}}
        set plan [$i eval [list char::plan $cell $corner $nl $shape $d/run]]
    } finally { interp delete $i }
    set deck [dict get $plan decks arc0_slew0 deck]
    regexp -line {^\.meas tran in_slew_1 trig v\(in\) val=(\S+) rise=1 targ v\(in\) val=(\S+) rise=1} $deck -> lo hi
    regexp -line {^\.meas tran delay_1_0 trig v\(in\) val=(\S+) } $deck -> dl
    foreach {got pct} [list $lo 30 $hi 70 $dl 45] {
        if {abs($got - $pct * $v / 100.0) > 1e-12} { fail "a deck measures at $got V, the edited spec says $pct % of $v V" }
    }
}

# ---- the limits char_input_slew_rel and char_settled_frac, just past and just inside, each side ----

gate "char_input_slew_rel: an input slew just inside the limit, above and below, passes" {
    set lim [spec::limit char_input_slew_rel]
    foreach want [spec::value liberty index_1_slew_ns] {
        foreach side {1 -1} { char::check_input_slew [expr {$want * (1 + $side * 0.99 * $lim)}] $want "test" }
    }
}
foreach side {above below} {
    fault "char_input_slew_rel: an input slew just past the limit, $side the table slew, fails" [list apply {{side} {
        set lim [spec::limit char_input_slew_rel]
        set want [lindex [spec::value liberty index_1_slew_ns] 1]
        set got [expr {$want * (1 + ($side eq "above" ? 1 : -1) * 1.01 * $lim)}]
        if {![catch {char::check_input_slew $got $want "test input rise"} msg]} { fail "slew $got ns for $want ns passed" }
        if {![string match "*char_input_slew_rel*" $msg]} { fail "the failure does not name the limit: $msg" }
    }} $side]
}
gate "char_settled_frac: outputs just inside the limit, short of and beyond either rail, at each corner's supply, pass" {
    set lim [spec::limit char_settled_frac]
    foreach corner [spec::corners] {
        set v [supply_of $corner]
        foreach rail [list $v 0.0] { foreach side {1 -1} { char::check_settled [expr {$rail + $side * 0.99 * $lim * $v}] $rail $v test } }
    }
}
foreach {rail side} {high short high beyond low short low beyond} {
    fault "char_settled_frac: an output just past the limit, [expr {$side eq "short" ? "short of" : "beyond"}] the $rail rail, fails" [list apply {{rail side} {
        set lim [spec::limit char_settled_frac]
        set v [supply_of [lindex [spec::corners] 0]]
        set r [expr {$rail eq "high" ? $v : 0.0}]
        # Short of the high rail is below it, short of the low rail above it.
        set sign [expr {($rail eq "high") == ($side eq "short") ? -1 : 1}]
        set at [expr {$r + $sign * 1.01 * $lim * $v}]
        if {![catch {char::check_settled $at $r $v "test output"} msg]} { fail "$at V passed as settled at $r V" }
        if {![string match "*char_settled_frac*" $msg]} { fail "the failure does not name the limit: $msg" }
    }} $rail $side]
}

# char::collect on made-up ngspice logs of a real plan (every deck of the first cell, a linear edge, at
# CORNER); EDITS {deck figure value ...} replace figures. Returns the results, or raises collect's error.
proc collect_made_up {corner edits} {
    set cell [lindex [spec::cells] 0]
    set nl [char::netlist $cell project $::tl::build]
    set shape {rise {-0.8333333 0.0 0.8333333 1.0} fall {-0.8333333 0.0 0.8333333 1.0}}
    set plan [char::plan $cell $corner $nl $shape [tl::scratch collect_$corner]]
    set v [supply_of $corner]
    set idx1 [spec::value liberty index_1_slew_ns]
    set logs {}
    dict for {name d} [dict get $plan decks] {
        set f {}
        foreach n [dict get $d names] {
            if {[regexp {^leakage_} $n]} { dict set f $n 1.5e-10
            } elseif {[regexp {^charge_1_} $n]} { dict set f $n [expr {-3e-15 * $v}]
            } elseif {[regexp {^charge_2_} $n]} { dict set f $n [expr {3e-15 * $v}]
            } elseif {[regexp {^in_slew_} $n]} { regexp {slew(\d+)$} $name -> i; dict set f $n [expr {[lindex $idx1 $i] * 1e-9}]
            } elseif {[regexp {^settled_(\d)_} $n -> e]} {
                dict set f $n [expr {[dict get $d out$e] eq "rise" ? $v : 0.0}]
            } else { dict set f $n 1e-10 }
        }
        foreach {deck fig val} $edits { if {$deck eq $name} { dict set f $fig $val } }
        dict set logs $cell/$corner/$name [join [lmap {n x} $f {format "%s = %.12e" $n $x}] \n]
    }
    return [char::collect $plan $logs]
}

gate "char::collect: made-up logs within every limit pass at every corner, and hold the expected entries" {
    foreach corner [spec::corners] {
        set r [collect_made_up $corner {}]
        set cell [lindex [spec::cells] 0]
        lassign [own_pins $cell] ins
        set want [expr {(1 << [llength $ins]) + [llength $ins] + [llength [ts_comb_arcs $cell]]}]
        if {[char::check_entries $r] != $want} { fail "$corner: [char::check_entries $r] entries, want $want" }
    }
}

# One figure of one deck at one corner just past a limit, every other figure and the other corners
# within: collect fails at that corner only, naming the deck.
foreach {what figure kind} {
    "input rise slew above the table slew" in_slew_1 slew_up
    "input fall slew below the table slew" in_slew_2 slew_down
    "output short of the high rail" settled_1_3 short_high
    "output beyond the low rail" settled_2_3 beyond_low
} {
    fault "char::collect: one $what just past its limit, in one deck at one corner, fails that corner alone" [list apply {{figure kind} {
        set corners [spec::corners]
        set bad [lindex $corners end]
        set v [supply_of $bad]
        set i 2
        set s [lindex [spec::value liberty index_1_slew_ns] $i]
        set slim [spec::limit char_input_slew_rel]; set vlim [spec::limit char_settled_frac]
        # arc0 is positive: its output rises on edge 1 (high rail) and falls on edge 2 (low rail).
        switch $kind {
            slew_up    { set val [expr {$s * (1 + 1.01 * $slim) * 1e-9}] }
            slew_down  { set val [expr {$s * (1 - 1.01 * $slim) * 1e-9}] }
            short_high { set val [expr {$v - 1.01 * $vlim * $v}] }
            beyond_low { set val [expr {-1.01 * $vlim * $v}] }
        }
        set pos [lindex [ts_comb_arcs [lindex [spec::cells] 0]] 0 2]
        if {$pos ne "positive_unate"} { fail "the first arc is not positive: the case assumes it" }
        foreach corner $corners {
            set edits [expr {$corner eq $bad ? [list arc0_slew$i $figure $val] : {}}]
            set code [catch {collect_made_up $corner $edits} msg]
            if {$corner ne $bad && $code} { fail "corner $corner, left within the limits, failed: $msg" }
            if {$corner eq $bad} {
                if {!$code} { fail "corner $corner passed with $figure = $val" }
                if {![string match "*/$corner arc0_slew$i:*" $msg]} { fail "the failure does not name deck arc0_slew$i at $corner: $msg" }
            }
        }
    }} $figure $kind]
}

# ---- the set of entries: a missing, extra or repeated one is an error ----

proc damaged_results {how} {
    set cell [lindex [spec::cells] 0]
    set r [char::read_results $::tl::build $cell [lindex [spec::corners] 0]]
    switch $how {
        arc_missing  { dict set r arcs [lrange [dict get $r arcs] 1 end] }
        arc_repeated { dict set r arcs [concat [dict get $r arcs] [lrange [dict get $r arcs] 0 0]] }
        leak_missing { dict set r leakage [dict remove [dict get $r leakage] [lindex [dict keys [dict get $r leakage]] 0]] }
        leak_extra   { dict set r leakage [dict merge [dict get $r leakage] {nokit 1.0}] }
        cap_missing  { dict set r capacitance [dict remove [dict get $r capacitance] [lindex [dict keys [dict get $r capacitance]] 0]] }
        table_short  { set a [lindex [dict get $r arcs] 0]; dict set a tables cell_fall [lrange [dict get $a tables cell_fall] 1 end]; dict set r arcs [lreplace [dict get $r arcs] 0 0 $a] }
    }
    return $r
}
foreach {how pattern} {
    arc_missing {missing: arc } arc_repeated {repeated: arc } leak_missing {missing: leakage }
    leak_extra {extra: leakage nokit} cap_missing {missing: capacitance } table_short {missing: arc .*extra: incomplete arc }
} {
    fault "char::check_entries: results with $how fail, naming it" [list apply {{how pattern} {
        if {![catch {char::check_entries [damaged_results $how]} msg]} { fail "results with $how passed" }
        if {![regexp -- $pattern $msg]} { fail "the failure does not say /$pattern/: $msg" }
    }} $how $pattern]
}

# ---- three-state cells (spec section "Three-state timing", table liberty rows leakage_three_state and
# three_state_arcs) ----

# The first three-state cell of the pins table; an error when there is none (a test over an empty set
# fails).
proc first_ts_cell {} {
    set cells [ts_cells]
    if {![llength $cells]} { error "the spec's pins table has no cell with a three_state input" }
    return [lindex $cells 0]
}

gate "char: every three-state cell's leakage deck ties a disabled output to the copy's own supply when the bus holds it at 1 and to ground at 0, and leaves a driven output unloaded; inputs at 1 on the copy's supply" {
    foreach cell [ts_cells] {
        lassign [own_pins $cell] ins out expr
        set ts [ts_input $cell]
        set corner [lindex [spec::corners] 0]
        set shape {rise {-0.8333333 0.0 0.8333333 1.0} fall {-0.8333333 0.0 0.8333333 1.0}}
        set plan [char::plan $cell $corner [char::netlist $cell project $::tl::build] $shape [tl::scratch leak_deck_$cell]]
        set d [dict get $plan decks leakage]
        set whens [dict get $d states]
        if {[lsort $whens] ne [lsort [ts_leak_whens $cell]]} { fail "$cell: leakage deck states $whens, want [ts_leak_whens $cell]" }
        set ports [dict get $plan ports]
        set k 0
        foreach w $whens {
            if {![regexp -line "^X$k (.*) $cell\$" [dict get $d deck] -> nodes]} { fail "$cell: no copy X$k in the leakage deck" }
            set node {}
            foreach p $ports n $nodes { dict set node $p $n }
            # The state named by the when text: each word !P or P.
            set st {}
            foreach part [split $w &] { if {[string index $part 0] eq "!"} { dict set st [string range $part 1 end] 0 } else { dict set st $part 1 } }
            foreach p $ins {
                set want [expr {[dict get $st $p] ? "vdd$k" : "0"}]
                if {[dict get $node $p] ne $want} { fail "$cell copy $k ($w): input $p on [dict get $node $p], want $want" }
            }
            set want [expr {![dict get $st $ts] ? "o$k" : ([dict get $st $out] ? "vdd$k" : "0")}]
            if {[dict get $node $out] ne $want} { fail "$cell copy $k ($w): output on [dict get $node $out], want $want" }
            if {![regexp -line "^VDD$k vdd$k 0 " [dict get $d deck]]} { fail "$cell copy $k: no supply source of its own" }
            incr k
        }
    }
}

# The title of a deck (its line after the template's comment) and its text, in the product's run folder.
proc product_deck {cell corner name} {
    set t [tl::read_file [file join $::tl::build char $cell $corner $name deck.sp]]
    return $t
}
gate "char: every three-state cell's enable decks start the output floating at the rail opposite the one it goes to (.ic) and turn the cell on with the enable input falling; its disable decks hold the output at the opposite rail and turn it off with the input rising; measured at the spec's thresholds" {
    foreach cell [ts_cells] {
        lassign [own_pins $cell] ins out
        foreach corner [spec::corners] {
            set v [supply_of $corner]
            set lo [expr {[spec::value liberty slew_lower_pct] * $v / 100.0}]
            set hi [expr {[spec::value liberty slew_upper_pct] * $v / 100.0}]
            set dl [expr {[spec::value liberty delay_threshold_pct] * $v / 100.0}]
            set n [llength [ts_arcs $cell]]
            set seen {}
            for {set a 0} {$a < $n} {incr a} {
                set deck [product_deck $cell $corner ts${a}_slew0]
                if {![regexp -line {^\* (enable|disable) (\S+) -> (\S+) \((\S+)\) when (\S+), input slew} $deck -> kind pin o edge when]} { fail "$cell $corner ts$a: no title line" }
                lappend seen [list $kind $when $edge]
                if {![regexp -line {^VIN in 0 PWL\(0 (\S+) .* (\S+)\)$} $deck -> first last]} { fail "$cell $corner ts$a: no input source" }
                if {$kind eq "enable"} {
                    if {abs($first - $v) > 1e-9 || abs($last) > 1e-9} { fail "$cell $corner ts$a: the enable input goes $first -> $last V, want $v -> 0" }
                    set to [string index $edge end]
                    foreach k {0 1 2 3 4 5 6} {
                        if {![regexp -line "^\\.ic v\\(o$k\\)=(\\S+)\$" $deck -> ic]} { fail "$cell $corner ts$a: copy $k has no .ic" }
                        if {abs($ic - ($to ? 0.0 : $v)) > 1e-9} { fail "$cell $corner ts$a: copy $k starts at $ic V, going to $to" }
                    }
                    if {![regexp -line {^\.meas tran delay_0 trig v\(in\) val=(\S+) fall=1 targ v\(o0\) val=(\S+) (rise|fall)=1} $deck -> d1 d2 dir]} { fail "$cell $corner ts$a: no delay_0 line" }
                    if {$dir ne [expr {$to ? "rise" : "fall"}]} { fail "$cell $corner ts$a: output measured on its $dir, it goes to $to" }
                    if {![regexp -line {^\.meas tran slew_0 trig v\(o0\) val=(\S+) \S+ targ v\(o0\) val=(\S+) } $deck -> s1 s2]} { fail "$cell $corner ts$a: no slew_0 line" }
                    foreach {got want} [list $d1 $dl $d2 $dl [expr {min($s1, $s2)}] $lo [expr {max($s1, $s2)}] $hi] {
                        if {abs($got - $want) > 1e-12} { fail "$cell $corner ts$a: measures at $got V, the spec's threshold gives $want V" }
                    }
                } else {
                    if {abs($first) > 1e-9 || abs($last - $v) > 1e-9} { fail "$cell $corner ts$a: the disable input goes $first -> $last V, want 0 -> $v" }
                    set from [string index $edge 0]
                    if {![regexp -line {^VHOLD o0 0 (\S+)$} $deck -> hold]} { fail "$cell $corner ts$a: no holding source on the output" }
                    if {abs($hold - ($from ? 0.0 : $v)) > 1e-9} { fail "$cell $corner ts$a: the output is held at $hold V, the cell drives $from" }
                    if {![regexp -line {^wrdata disable.dat v\(in\) i\(VHOLD\)$} $deck]} { fail "$cell $corner ts$a: the run does not write the input and the holding current" }
                }
            }
            set want [lmap a [ts_arcs $cell] {lassign $a kind pin sense when value; list $kind $when [expr {$kind eq "enable" ? "Z->$value" : "$value->Z"}]}]
            if {[lsort $seen] ne [lsort $want]} { fail "$cell $corner: decks $seen, the function gives $want" }
        }
    }
}

# A made-up disable run: the input rises linearly from 0 at T0 (s) to SUPPLY, its 20-80 % (the spec's
# slew thresholds) taking SLEW (s); the holding source's current I0 until TA, then falling linearly to
# 0 at TB, and 0 after. Points every STEP s up to TEND.
proc made_up_disable {t0 slew supply i0 ta tb tend step} {
    set lo [expr {[spec::value liberty slew_lower_pct] / 100.0}]; set hi [expr {[spec::value liberty slew_upper_pct] / 100.0}]
    set full [expr {$slew / ($hi - $lo)}]
    set w {}
    for {set k 0} {$k * $step <= $tend} {incr k} {
        set t [expr {$k * $step}]
        set v [expr {$t <= $t0 ? 0.0 : ($t >= $t0 + $full ? $supply : $supply * ($t - $t0) / $full)}]
        set i [expr {$t <= $ta ? $i0 : ($t >= $tb ? 0.0 : $i0 * ($tb - $t) / ($tb - $ta))}]
        lappend w $t $v $i
    }
    return $w
}
# The disable time this file expects of made_up_disable: from the input's delay-threshold point to the
# time the current has fallen to FRAC of I0 (ns).
proc own_disable_ns {t0 slew frac ta tb} {
    set lo [expr {[spec::value liberty slew_lower_pct] / 100.0}]; set hi [expr {[spec::value liberty slew_upper_pct] / 100.0}]
    set mid [expr {$t0 + [spec::value liberty delay_threshold_pct] / 100.0 * $slew / ($hi - $lo)}]
    return [expr {($ta + (1.0 - $frac) * ($tb - $ta) - $mid) * 1e9}]
}

gate "char::disable_time on a made-up waveform: from the input's delay-threshold point until the holding current has fallen to the spec's release_frac of its value before the edge, for either sign of the current" {
    set frac [spec::value three_state release_frac]
    set v [supply_of [lindex [spec::corners] 0]]
    foreach i0 {3e-4 -2e-4} {
        set w [made_up_disable 50e-12 100e-12 $v $i0 120e-12 200e-12 600e-12 0.5e-12]
        set got [char::disable_time $w 50e-12 $v test]
        set want [own_disable_ns 50e-12 100e-12 $frac 120e-12 200e-12]
        if {abs([dict get $got delay] - $want) > 1e-4} { fail "current $i0 A: disable time [dict get $got delay] ns, release at $frac of the current gives $want ns" }
        if {abs([dict get $got slew] - 0.1) > 1e-4} { fail "input slew [dict get $got slew] ns, made 0.1 ns" }
        if {[dict get $got i_before] != $i0} { fail "current before the edge [dict get $got i_before], made $i0" }
    }
}

gate "char::disable_time follows the spec's release_frac when it changes (0.5 in an edited copy of the spec)" {
    set d [tl::scratch release_frac]
    set text [tl::read_file [file join $::tl::root docs spec.md]]
    set n [regsub -line {^\| release_frac \| [^|]+ \|} $text {| release_frac | 0.5 |} text]
    if {$n != 1} { fail "no release_frac row to edit" }
    tl::write_file $d/spec.md $text
    set v [supply_of [lindex [spec::corners] 0]]
    set w [made_up_disable 50e-12 100e-12 $v 3e-4 120e-12 200e-12 600e-12 0.5e-12]
    set i [interp create]
    try {
        $i eval [list set ::argv0 release_frac]
        $i eval [list source [file join $::tl::root flow charlib.tcl]]
        $i eval [list spec::set_file $d/spec.md]
        set got [$i eval [list char::disable_time $w 50e-12 $v test]]
    } finally { interp delete $i }
    set want [own_disable_ns 50e-12 100e-12 0.5 120e-12 200e-12]
    if {abs([dict get $got delay] - $want) > 1e-4} { fail "disable time [dict get $got delay] ns with release_frac 0.5, want $want ns" }
}

fault "char::disable_time: a holding current that never falls to the spec's release_frac fails, naming release_frac" {
    set frac [spec::value three_state release_frac]
    set v [supply_of [lindex [spec::corners] 0]]
    # The current falls to just above the fraction, then stays.
    set w {}
    foreach {t vin i} [made_up_disable 50e-12 100e-12 $v 3e-4 120e-12 200e-12 600e-12 0.5e-12] {
        lappend w $t $vin [expr {max($i, 3e-4 * $frac * 1.01)}]
    }
    if {![catch {char::disable_time $w 50e-12 $v test} msg]} { fail "passed: $msg" }
    if {![string match "*release_frac*" $msg]} { fail "the failure does not name release_frac: $msg" }
}
fault "char::disable_time: no current before the edge fails, naming the holding source" {
    set v [supply_of [lindex [spec::corners] 0]]
    set w [made_up_disable 50e-12 100e-12 $v 0.0 120e-12 200e-12 600e-12 0.5e-12]
    if {![catch {char::disable_time $w 50e-12 $v test} msg]} { fail "passed: $msg" }
    if {$msg ne "test: no current through the holding source before the edge"} { fail "another failure: $msg" }
}
fault "char::read_columns: a garbled line of a disable run's data fails" {
    set d [tl::scratch garbled_dat]
    tl::write_file $d/disable.dat "0 0 1e-4\n1e-12 0.1 nokit\n"
    if {![catch {char::read_columns $d/disable.dat 3} msg]} { fail "a garbled line was read" }
    if {![string match "*unparsed line*" $msg]} { fail "unexpected failure: $msg" }
    tl::write_file $d/disable.dat ""
    if {![catch {char::read_columns $d/disable.dat 3} msg]} { fail "an empty file was read" }
}

# char::collect on made-up logs of every deck of the first three-state cell at CORNER (a linear input
# edge), the disable runs' data made by made_up_disable (the current falling over 20 ps from 70 ps after
# the edge's start). EDITS {deck figure value ...} replace a figure of a log; a disable deck's figure
# "slew" scales its input slew, "i0" sets its current before the edge. Returns {results disable_ns}:
# the disable time this file expects of each disable deck, by slew index.
proc collect_made_up_ts {corner edits} {
    set cell [first_ts_cell]
    set nl [char::netlist $cell project $::tl::build]
    set shape {rise {-0.8333333 0.0 0.8333333 1.0} fall {-0.8333333 0.0 0.8333333 1.0}}
    set rundir [tl::scratch collect_ts_$corner]
    set plan [char::plan $cell $corner $nl $shape $rundir]
    set v [supply_of $corner]
    set idx1 [spec::value liberty index_1_slew_ns]
    set frac [spec::value three_state release_frac]
    set logs {}; set expect {}
    dict for {name d} [dict get $plan decks] {
        set f {}
        if {[regexp {^ts(\d+)_slew(\d+)$} $name -> a i]} {
            set arc [lindex [dict get $plan three_state_arcs] $a]
            set s [expr {[lindex $idx1 $i] * 1e-9}]
            if {[dict get $arc kind] eq "disable"} {
                # The edge leaves its rail at the template's first edge time; with the linear shape its
                # 20-80 % takes the slew.
                set t0 [expr {[dict get $d t_start] * 1e-9}]
                set i0 [expr {[dict get $arc value] ? 2e-4 : -3e-4}]
                set scale 1.0
                foreach {deck fig val} $edits { if {$deck eq $name && $fig eq "i0"} { set i0 $val } elseif {$deck eq $name && $fig eq "slew"} { set scale $val } }
                set ta [expr {$t0 + 70e-12}]; set tb [expr {$ta + 20e-12}]
                set tend [expr {$t0 + 2.0 * $s + 200e-12}]
                tl::write_file [file join $rundir $name disable.dat] [join [lmap {t x y} [made_up_disable $t0 [expr {$s * $scale}] $v $i0 $ta $tb $tend [expr {$tend / 4000.0}]] {format "%.12e %.12e %.12e" $t $x $y}] \n]
                dict set expect $i [own_disable_ns $t0 $s $frac $ta $tb]
                dict set logs $cell/$corner/$name ""
                continue
            }
            set up [dict get $arc value]
            foreach n [dict get $d names] {
                if {$n eq "in_slew"} { dict set f $n $s
                } elseif {[regexp {^start_} $n]} { dict set f $n [expr {$up ? 0.0 : $v}]
                } elseif {[regexp {^settled_} $n]} { dict set f $n [expr {$up ? $v : 0.0}]
                } else { dict set f $n 1e-10 }
            }
        } else {
            foreach n [dict get $d names] {
                if {[regexp {^leakage_} $n]} { dict set f $n 1.5e-10
                } elseif {[regexp {^charge_1_} $n]} { dict set f $n [expr {-3e-15 * $v}]
                } elseif {[regexp {^charge_2_} $n]} { dict set f $n [expr {3e-15 * $v}]
                } elseif {[regexp {^in_slew_} $n]} { regexp {slew(\d+)$} $name -> i; dict set f $n [expr {[lindex $idx1 $i] * 1e-9}]
                } elseif {[regexp {^settled_(\d)_} $n -> e]} { dict set f $n [expr {[dict get $d out$e] eq "rise" ? $v : 0.0}]
                } else { dict set f $n 1e-10 }
            }
        }
        foreach {deck fig val} $edits { if {$deck eq $name && $fig ni {i0 slew}} { dict set f $fig $val } }
        dict set logs $cell/$corner/$name [join [lmap {n x} $f {format "%s = %.12e" $n $x}] \n]
    }
    return [list [char::collect $plan $logs] $expect]
}

gate "char::collect on made-up logs of a three-state cell: within every limit it passes at every corner, holds the entries this file works out, and writes each disable time (computed here from the spec's release_frac) in every index_2 column" {
    set cell [first_ts_cell]
    lassign [own_pins $cell] ins
    foreach corner [spec::corners] {
        lassign [collect_made_up_ts $corner {}] r expect
        set want [expr {[llength [ts_leak_whens $cell]] + [llength $ins] + [llength [ts_comb_arcs $cell]] + 2}]
        if {[char::check_entries $r] != $want} { fail "$corner: [char::check_entries $r] entries, want $want" }
        foreach a [dict get $r three_state_arcs] {
            if {[dict get $a kind] ne "disable"} continue
            set t [dict get $a tables [lindex [ts_kinds disable [dict get $a value]] 0]]
            dict for {i d} $expect {
                foreach x [lindex $t $i] { if {abs($x - $d) > 1e-3} { fail "$corner disable when [dict get $a when] slew $i: $x ns, want $d ns" } }
            }
        }
    }
}

# Which three-state deck of the first three-state cell is the enable or disable arc to or from VALUE.
proc ts_deck_index {kind value} {
    set k 0
    foreach a [ts_arcs [first_ts_cell]] {
        if {[lindex $a 0] eq $kind && [lindex $a 4] == $value} { return $k }
        incr k
    }
    error "no $kind arc with value $value"
}
foreach {what kind value figure how} {
    "an enable input's slew just past char_input_slew_rel" enable 1 in_slew slew
    "an enable run's output not at the opposite rail where the edge starts (just past char_settled_frac)" enable 1 start_2 start
    "an enable run's output not settled at the rail it went to (just past char_settled_frac)" enable 0 settled_4 settled
    "a disable input's slew just past char_input_slew_rel" disable 0 slew dslew
    "a disable run whose cell does not drive against the holding source (current of the wrong sign)" disable 1 i0 sign
} {
    fault "char::collect of a three-state cell: $what, in one deck at one corner, fails that corner alone" [list apply {{kind value figure how} {
        set corners [spec::corners]
        set bad [lindex $corners end]
        set v [supply_of $bad]
        set i 2
        set s [lindex [spec::value liberty index_1_slew_ns] $i]
        set deck ts[ts_deck_index $kind $value]_slew$i
        switch $how {
            slew    { set val [expr {$s * (1 + 1.01 * [spec::limit char_input_slew_rel]) * 1e-9}] }
            start   { set val [expr {($value ? 0.0 : $v) + ($value ? 1 : -1) * 1.01 * [spec::limit char_settled_frac] * $v}] }
            settled { set val [expr {($value ? $v : 0.0) + ($value ? -1 : 1) * 1.01 * [spec::limit char_settled_frac] * $v}] }
            dslew   { set val [expr {1 + 1.01 * [spec::limit char_input_slew_rel]}] }
            sign    { set val -2e-4 }
        }
        foreach corner $corners {
            set edits [expr {$corner eq $bad ? [list $deck $figure $val] : {}}]
            set code [catch {collect_made_up_ts $corner $edits} msg]
            if {$corner ne $bad && $code} { fail "corner $corner, left within the limits, failed: $msg" }
            if {$corner eq $bad} {
                if {!$code} { fail "corner $corner passed with $figure = $val in $deck" }
                if {![string match "*/$corner $deck:*" $msg]} { fail "the failure does not name deck $deck at $corner: $msg" }
            }
        }
    }} $kind $value $figure $how]
}

# Results of the first three-state cell damaged HOW.
proc damaged_ts_results {how} {
    set cell [first_ts_cell]
    lassign [own_pins $cell] ins out
    set ts [ts_input $cell]
    set r [char::read_results $::tl::build $cell [lindex [spec::corners] 0]]
    set arcs [dict get $r three_state_arcs]
    switch $how {
        enable_table_missing {
            # The enable arc to 0 loses its cell_fall table.
            set k [lsearch -exact [lmap a $arcs {expr {[dict get $a kind] eq "enable" && [dict get $a value] == 0}}] 1]
            set a [lindex $arcs $k]
            dict set a tables [dict remove [dict get $a tables] cell_fall]
            dict set r three_state_arcs [lreplace $arcs $k $k $a]
        }
        disable_table_missing {
            set k [lsearch -exact [lmap a $arcs {expr {[dict get $a kind] eq "disable" && [dict get $a value] == 1}}] 1]
            set a [lindex $arcs $k]
            dict set a tables {}
            dict set r three_state_arcs [lreplace $arcs $k $k $a]
        }
        disable_state_missing {
            set k [lsearch -exact [lmap a $arcs {dict get $a kind}] disable]
            dict set r three_state_arcs [lreplace $arcs $k $k]
        }
        three_state_arcs_missing { dict set r three_state_arcs {} }
        disabled_leak_missing {
            set w [lsearch -inline -glob [ts_leak_whens $cell] "*&$ts&*"]
            dict set r leakage [dict remove [dict get $r leakage] $w]
        }
        when_without_z {
            set w [lindex [ts_leak_whens $cell] 0]
            set leak {}
            dict for {k x} [dict get $r leakage] { dict set leak [expr {$k eq $w ? [regsub "&!?$out\$" $k ""] : $k}] $x }
            dict set r leakage $leak
        }
    }
    return $r
}
foreach {how pattern} {
    enable_table_missing     {missing: enable TE_B negative_unate.*extra: incomplete enable TE_B negative_unate}
    disable_table_missing    {missing: disable TE_B positive_unate.*extra: incomplete disable TE_B positive_unate}
    disable_state_missing    {missing: disable TE_B positive_unate.*extra: incomplete disable TE_B positive_unate}
    three_state_arcs_missing {missing: enable TE_B negative_unate; missing: disable TE_B positive_unate}
    disabled_leak_missing    {missing: leakage \S*TE_B&}
    when_without_z           {missing: leakage \S+&Z?.*extra: leakage [^;&]+&!?TE_B(;|$)}
} {
    fault "char::check_entries: results of a three-state cell with $how fail, naming it" [list apply {{how pattern} {
        set cell [first_ts_cell]
        if {[ts_input $cell] ne "TE_B"} { fail "the case's patterns name TE_B, the cell's three_state input is [ts_input $cell]" }
        if {![catch {char::check_entries [damaged_ts_results $how]} msg]} { fail "results with $how passed" }
        if {![regexp -- $pattern $msg]} { fail "the failure does not say /$pattern/: $msg" }
    }} $how $pattern]
}
gate "char::cell_info and the three-state arcs of a kit cell with a function of its own (the kit_cells rows whose function is not `same`, sg13g2_ebufn_2): its ports and three_state those of the cells it is beside, its own function's arcs and leakage states" {
    set n 0
    foreach row [spec::table kit_cells] {
        set f [dict get $row function]
        if {$f eq "same"} continue
        set kit [dict get $row kit_cell]
        set beside [lindex [dict get $row beside] 0]
        if {[ts_input $beside] eq ""} continue
        incr n
        regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $f -> out expr
        set ports [dict get [spec::row pins $beside] ports]
        set ts [ts_input $beside]
        set ins [lmap p $ports {expr {$p in [list VDD VSS $out] ? [continue] : $p}}]
        set info [char::cell_info $kit]
        foreach {k want} [list ports $ports three_state $ts inputs $ins output $out] {
            if {[dict get $info $k] ne $want} { fail "$kit: $k '[dict get $info $k]', want '$want'" }
        }
        # Its own function, worked out here: the enable arcs go to, the disable arcs come from, the value
        # EXPR gives with the enable at 0; the enabled leakage states name that value.
        set want {}; set whens {}
        foreach s [own_states [lsearch -all -inline -not -exact $ins $ts]] {
            set v [own_value $expr [concat $s [list $ts 0]]]
            lappend want [list enable [own_when $s] $v] [list disable [own_when $s] $v]
        }
        foreach s [own_states $ins] {
            if {[dict get $s $ts]} { lappend whens "[own_when $s]&!$out" "[own_when $s]&$out"
            } else { lappend whens "[own_when $s]&[expr {[own_value $expr $s] ? $out : "!$out"}]" }
        }
        set got [lmap a [char::three_state_arcs $info] {list [dict get $a kind] [dict get $a when] [dict get $a value]}]
        if {[lsort $got] ne [lsort $want]} { fail "$kit: three-state arcs $got, its function gives $want" }
        set gotw [lmap ls [char::leakage_states $info] {dict get $ls when}]
        if {[lsort $gotw] ne [lsort $whens]} { fail "$kit: leakage states $gotw, its function gives $whens" }
    }
    if {!$n} { fail "the spec's kit_cells table has no three-state kit cell with a function of its own" }
}
gate "char::check_entries: the three-state cells' results as characterized pass" {
    foreach cell [ts_cells] { foreach corner [spec::corners] { char::check_entries [char::read_results $::tl::build $cell $corner] } }
}

# ---- the step fails when a table it reads is empty, or it cannot run ----

foreach {table pattern} {
    pins    {pins table lists no cell}
    corners {corners table lists no corner}
    liberty {table 'liberty' has no row}
    limits  {table 'limits' has no row 'char_}
    three_state {table 'three_state' has no row 'release_frac'}
} {
    fault "char.tcl: the spec's $table table emptied fails the char gate, naming it" [list apply {{table pattern} {
        set d [copy_without_table empty_$table $table]
        # The build holds every cell's extracted netlist: the emptied table is the only thing missing.
        set b [tl::scratch empty_${table}_build]
        foreach cell [spec::cells] {
            file mkdir $b/cells/$cell
            file copy [file join $::tl::build cells $cell $cell.pex.spice] $b/cells/$cell/
        }
        expect_step_fail $d char.tcl "VERDICT: fail char .*$pattern" -root $d -build $b -jobs 1
        expect_fail_file $b $pattern
        if {[llength [glob -nocomplain -directory $b char/*/*/results.tcl]]} { fail "results were written" }
    }} $table $pattern]
}

foreach {what value} {garbled nokit "past 1" 1.5 zero 0} {
    fault "char.tcl: the spec's release_frac $what ($value) fails the char gate before any simulation, naming it" [list apply {{what value} {
        if {![llength [ts_cells]]} { fail "no three-state cell in the spec's pins table" }
        set d [tl::source_copy release_frac_[string map {" " _} $what]]
        set text [tl::read_file $d/docs/spec.md]
        if {[regsub -line {^\| release_frac \| [^|]+ \|} $text "| release_frac | $value |" text] != 1} { fail "no release_frac row to edit" }
        tl::write_file $d/docs/spec.md $text
        set b [tl::scratch release_frac_[string map {" " _} $what]_build]
        foreach cell [spec::cells] {
            file mkdir $b/cells/$cell
            file copy [file join $::tl::build cells $cell $cell.pex.spice] $b/cells/$cell/
        }
        set out [expect_step_fail $d char.tcl "VERDICT: fail char .*release_frac: '$value' is not a fraction" -root $d -build $b -jobs 1]
        if {[string match "*simulating*" $out]} { fail "the run simulated before failing: $out" }
    }} $what $value]
}

fault "char.tcl -kit: the spec's kit_cells table emptied fails, naming the cell, and writes no verdict" {
    set d [copy_without_table empty_kit_cells kit_cells]
    set b [tl::scratch empty_kit_cells_build]
    set kit [dict get [lindex [spec::table kit_cells] 0] kit_cell]
    expect_step_fail $d char.tcl "FAIL: .*$kit.*kit_cells" -root $d -build $b -kit $kit -jobs 1
    if {[llength [glob -nocomplain -directory $b results *]]} { fail "a -kit run wrote a verdict: [glob -directory $b results *]" }
}

fault "char.tcl: -cell, -corner and -netlist without a scratch folder stop with exit 2 and leave build/results untouched" {
    set d [tl::source_copy narrow_noscratch]
    set cell [lindex [spec::cells] 0]
    tl::write_file $d/build/results/char.pass "from an earlier run\n"
    foreach opts [list [list -cell $cell] [list -corner [lindex [spec::corners] 0]] [list -netlist $d/none.spice]] {
        lassign [tl::run [info nameofexecutable] $d/flow/char.tcl {*}$opts -jobs 1] code out
        if {$code != 2} { fail "char.tcl $opts: exit $code, expected 2: $out" }
        if {![string match "*narrow the check*no result written*" $out]} { fail "char.tcl $opts: not stopped for the narrowing: $out" }
    }
    if {[glob -nocomplain -directory $d/build/results *] ne [list $d/build/results/char.pass] || [tl::read_file $d/build/results/char.pass] ne "from an earlier run\n"} {
        fail "build/results changed: [glob -nocomplain -directory $d/build/results *]"
    }
}

fault "char.tcl: an unknown -cell or -corner stops with exit 2, names the known ones, writes no result" {
    set s [tl::scratch unknown_names]
    foreach {opts pattern} [list {-cell nokit} "*unknown cell(s) nokit*[lindex [spec::cells] 0]*" {-corner nokit} "*unknown corner nokit*[lindex [spec::corners] 0]*"] {
        lassign [tl::run [info nameofexecutable] [file join $::tl::root flow char.tcl] {*}$opts -scratch $s -jobs 1] code out
        if {$code != 2 || ![string match $pattern $out]} { fail "char.tcl $opts: exit $code: $out" }
    }
    if {[file exists $s/results]} { fail "a result was written: [glob -nocomplain -directory $s/results *]" }
}

fault "char.tcl -cell with a scratch folder writes its fail there, never under build/results" {
    set s [tl::scratch narrow_scratch]
    set b [tl::scratch narrow_scratch_build]
    set cell [lindex [spec::cells] 0]
    set before [file mtime [file join $::tl::build results char.pass]]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow char.tcl] -cell $cell -build $b -scratch $s -jobs 1] code out
    if {$code != 1} { fail "exit $code, expected 1 (no extracted netlist in $b): $out" }
    expect_fail_file $s {no extracted netlist}
    if {[file exists $b/results]} { fail "the verdict went to -build's results, not the scratch folder" }
    if {[file mtime [file join $::tl::build results char.pass]] != $before} { fail "build/results/char.pass was rewritten" }
}

fault "char: a kit named nokit fails" {
    set out [tl::expect_fail "char -kit nokit" tclsh [file join $::tl::root flow char.tcl] -kit nokit -build [tl::scratch nokit] -jobs 1]
    if {![string match "*nokit*neither*" $out]} { fail "the failure does not name nokit: $out" }
}

fault "char: a missing extracted netlist fails (no silent fall-back to the schematic)" {
    set b [tl::scratch no_netlist]
    set cell [lindex [spec::cells] 0]
    set out [tl::expect_fail "char without pex" tclsh [file join $::tl::root flow char.tcl] -cell $cell -build $b -jobs 1]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure text: $out" }
    if {[llength [glob -nocomplain -directory $b char/$cell/*/results.tcl]]} { fail "results were written" }
}

fault "char: a missing ngspice fails" {
    set b [tl::scratch no_ngspice]
    set cell [lindex [spec::cells] 0]
    file mkdir $b/bin
    file link -symbolic $b/bin/tclsh [info nameofexecutable]
    set out [tl::expect_fail "char without ngspice" env PATH=$b/bin [info nameofexecutable] [file join $::tl::root flow char.tcl] -cell $cell -build $b -jobs 1]
    if {![string match "*ngspice*not on PATH*" $out]} { fail "the failure does not name ngspice: $out" }
}

fault "char: a figure missing from an ngspice log is an error, never a default" {
    set log "delay_1_0 = 1.0e-10 targ= 2e-10 trig= 1e-10\nslew_1_0 = failed\n"
    if {![catch {char::parse_figures $log {delay_1_0 slew_1_0 delay_2_0} test} msg]} { fail "parse_figures accepted a log with a failed and a missing figure" }
    if {![string match "*slew_1_0*" $msg] || ![string match "*delay_2_0*" $msg]} { fail "the error does not name both: $msg" }
}

fault "char: results made from an older extracted netlist are refused" {
    set b [tl::scratch stale]
    set cell [lindex [spec::cells] 0]
    set corner [lindex [spec::corners] 0]
    file mkdir $b/cells/$cell $b/char/$cell/$corner
    file copy [file join $::tl::build cells $cell $cell.pex.spice] $b/cells/$cell/
    set r [char::read_results $::tl::build $cell $corner]
    dict set r netlist path $b/cells/$cell/$cell.pex.spice
    char::write_results [char::results_path $b $cell $corner] $r
    # Unchanged: accepted; one line added: refused.
    char::read_results $b $cell $corner
    set fh [open $b/cells/$cell/$cell.pex.spice a]; puts $fh "* changed"; close $fh
    if {![catch {char::read_results $b $cell $corner} msg]} { fail "stale results were accepted" }
    if {![string match "*md5 differs*" $msg]} { fail "refused, but not for the changed netlist: $msg" }
}
