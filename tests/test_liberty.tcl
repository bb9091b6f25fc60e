# Liberty and Verilog views (flow/liberty.tcl, flow/verilog.tcl): OpenSTA reads each Liberty cleanly; the
# libraries follow the kit's conventions, read from the kit's own Liberty; every figure written is the
# characterization results' (the greatest, least and mean computed here by this file's own code); the
# set of entries is the one the spec and the functions name; the Verilog model runs in Icarus Verilog with
# the spec's function. Checks the committed lib/ files and the regenerated build/lib/ ones. Expected
# values never come from the writer's procedures (char::table_max, char::min_mean_max, char::lef_area).
source [file join $::tl::root flow verilog.tcl]

# ---- this file's own helpers (none calls the code under test) ----

source [file join $::tl::root tests own_function.tcl]

proc own_liberty_value {func state} {
    foreach {p v} $state { regsub -all "\\m$p\\M" $func $v func }
    return [expr "([string map {* && + || ' {}} $func]) ? 1 : 0"]
}
# A Liberty `when` in the form of own_when: "(!A0 * A1)" -> "!A0&A1".
proc norm_when {w} { return [string map {" " "" ( "" ) "" * &} $w] }
# The timing groups the kit's form gives: {pin sense when type}: from the combinational arcs (a
# three-state cell's: enabled states only), one group with no `when` for a pin of one sense, else one per
# state with its `when` and a non_unate group with none, all of type combinational; from a three-state
# cell's three_state input, a three_state_enable group (negative_unate) and a three_state_disable group
# (positive_unate), no `when`.
proc own_groups {cell} {
    set out {}
    set arcs [ts_comb_arcs $cell]
    foreach pin [lsort -unique [lmap a $arcs {lindex $a 0}]] {
        set mine [lsearch -all -inline -index 0 -exact $arcs $pin]
        set senses [lsort -unique [lmap a $mine {lindex $a 2}]]
        if {[llength $senses] == 1} { lappend out [list $pin [lindex $senses 0] "" combinational]; continue }
        foreach a $mine { lappend out [list $pin [lindex $a 2] [lindex $a 1] combinational] }
        lappend out [list $pin non_unate "" combinational]
    }
    set ts [ts_input $cell]
    if {$ts ne ""} { lappend out [list $ts negative_unate "" three_state_enable] [list $ts positive_unate "" three_state_disable] }
    return [lsort $out]
}
# The tables a timing group of TYPE holds (spec table liberty, three_state_arcs: a disable group none of
# transition).
proc own_kinds {type} {
    return [expr {$type eq "three_state_disable" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}}]
}
proc own_greatest {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] { set out [lmap ra $out rb $t {lmap a $ra b $rb {expr {$a > $b ? $a : $b}}}] }
    return $out
}
# Area (um2) of MACRO from a LEF's SIZE line, read here.
proc own_lef_area {path macro} {
    set in 0
    foreach l [split [tl::read_file $path] \n] {
        if {[regexp "^MACRO $macro\\s*$" $l]} { set in 1; continue }
        if {$in && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $l -> w h]} { return [expr {$w * $h}] }
        if {$in && [regexp "^END $macro\\s*$" $l]} break
    }
    error "$path: no SIZE in MACRO $macro"
}
# Simple and complex attributes of the kit's Liberty header (before its first cell), read here.
proc kit_header {corner} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [spec::value corners $corner kit_liberty]]
    set t [tl::read_file $path]
    set t [string range $t 0 [string first "cell (" $t]]
    set out {}
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+) : "?([^";]*)"?;} $t] { if {![dict exists $out $k]} { dict set out $k $v } }
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+) \(([^)]*)\);} $t] { if {![dict exists $out $k]} { dict set out $k $v } }
    return $out
}
proc same {a b} { return [expr {$a eq $b || ([string is double -strict $a] && [string is double -strict $b] && $a == $b)}] }
proc close_to {a b} { return [expr {abs($a - $b) <= 1e-5 * max(abs($a), abs($b)) + 1e-12}] }
proc lib_tree {path} { return [lindex [liberty::groups [liberty::read $path] library] 0] }
proc cell_group {lib cell} {
    set cg [lindex [liberty::groups [liberty::children $lib] cell $cell] 0]
    if {$cg eq ""} { error "no cell $cell" }
    return $cg
}
# The timing groups of a cell's output: {pin sense when type} -> group.
proc timing_of {cg output} {
    set xg [lindex [liberty::groups [liberty::children $cg] pin $output] 0]
    set out {}
    foreach tg [liberty::groups [liberty::children $xg] timing] {
        dict set out [list [liberty::attr $tg related_pin] [liberty::attr $tg timing_sense] [norm_when [liberty::attr $tg when ""]] [liberty::attr $tg timing_type]] $tg
    }
    return $out
}
proc values_of {tg kind} { return [dict get [liberty::table [lindex [liberty::groups [liberty::children $tg] $kind] 0]] values] }
# A scratch build holding copies of the products liberty.tcl and verilog.tcl read: the characterization
# results, each cell's LEF and the regenerated libraries.
proc product_copy {name} {
    set b [tl::scratch $name]
    foreach cell [spec::cells] {
        file mkdir $b/cells/$cell
        file copy [file join $::tl::build cells $cell $cell.lef] $b/cells/$cell/
        foreach corner [spec::corners] {
            file mkdir $b/char/$cell/$corner
            file copy [file join $::tl::build char $cell $corner results.tcl] $b/char/$cell/$corner/
        }
    }
    file mkdir $b/lib
    foreach corner [spec::corners] { file copy [file join $::tl::build lib [own_libname $corner].lib] $b/lib/ }
    return $b
}
proc run_step {script args} { return [tl::run [info nameofexecutable] $script {*}$args] }
proc md5_of {path} { package require md5; return [md5::md5 -hex -file $path] }

# ---- OpenSTA reads every library ----

foreach where {lib build/lib} {
    foreach corner [spec::corners] {
        gate "OpenSTA reads $where/[own_libname $corner].lib with no warning or error" [list apply {{where corner} {
            liberty::sta_check [file join $::tl::root $where [own_libname $corner].lib] [spec::cells] [tl::scratch sta_$corner]
        }} $where $corner]
    }
}

# ---- the conventions, read back from a library and compared with the kit's own Liberty ----

proc check_conventions {path corner lef} {
    set lib [lib_tree $path]
    if {[lindex $lib 2 0] ne [own_libname $corner]} { fail "$path: library [lindex $lib 2 0], want [own_libname $corner]" }
    if {[file rootname [file tail $path]] ne [own_libname $corner]} { fail "$path: file named other than its library" }
    # Units, thresholds, nominal conditions and defaults as the kit's Liberty of the same corner says.
    set kit [kit_header $corner]
    foreach a {time_unit leakage_power_unit voltage_unit current_unit pulling_resistance_unit
               input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
               slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise
               slew_upper_threshold_pct_fall slew_derate_from_library nom_voltage nom_temperature nom_process
               default_max_transition default_max_capacitance default_cell_leakage_power default_fanout_load
               default_inout_pin_cap default_input_pin_cap default_leakage_power_density default_output_pin_cap
               in_place_swap_mode delay_model} {
        if {![dict exists $kit $a]} { fail "the kit's Liberty for $corner has no $a" }
        set v [liberty::attr $lib $a]
        if {![same $v [dict get $kit $a]]} { fail "$path: $a is '$v', the kit's Liberty says '[dict get $kit $a]'" }
    }
    if {[string map {" " ""} [join [liberty::complex $lib capacitive_load_unit] ,]] ne [string map {" " ""} [dict get $kit capacitive_load_unit]]} {
        fail "$path: capacitive_load_unit [liberty::complex $lib capacitive_load_unit], the kit's ([dict get $kit capacitive_load_unit])"
    }
    # The thresholds are also the spec's (its liberty table names them as the kit's).
    foreach {a row} {input_threshold_pct_rise delay_threshold_pct slew_lower_threshold_pct_rise slew_lower_pct slew_upper_threshold_pct_fall slew_upper_pct} {
        if {![same [liberty::attr $lib $a] [spec::value liberty $row]]} { fail "$path: $a [liberty::attr $lib $a], the spec's $row [spec::value liberty $row]" }
    }
    set kitfoot {}
    set kl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [spec::value corners $corner kit_liberty]]
    foreach {- f} [regexp -all -inline {cell_footprint : "([^"]+)"} [tl::read_file $kl]] { dict set kitfoot $f 1 }
    if {[llength [liberty::groups [liberty::children $lib] cell]] != [llength [spec::cells]]} { fail "$path: [llength [liberty::groups [liberty::children $lib] cell]] cells, the spec has [llength [spec::cells]]" }
    foreach cell [spec::cells] {
        lassign [own_pins $cell] ins output expr
        set cg [cell_group $lib $cell]
        set fp [liberty::attr $cg cell_footprint]
        if {[dict exists $kitfoot $fp]} { fail "$path: $cell has footprint '$fp', a kit footprint (the resizer could swap them)" }
        set area [own_lef_area $lef $cell]
        if {abs([liberty::attr $cg area] - $area) > 1e-4} { fail "$path: $cell area [liberty::attr $cg area], the LEF's SIZE gives $area" }
        # `when` groups: every leakage state exactly once (a three-state cell's name the output after the
        # inputs); cell_leakage_power their mean.
        set states [ts_leak_whens $cell]
        set seen {}; set vals {}
        foreach lp [liberty::groups [liberty::children $cg] leakage_power] {
            set w [liberty::attr $lp when]
            if {$w ni $states} { fail "$path: leakage when '$w' is not an input state" }
            if {[dict exists $seen $w]} { fail "$path: leakage when '$w' twice" }
            dict set seen $w 1
            lappend vals [liberty::attr $lp value]
        }
        if {[dict size $seen] != [llength $states]} { fail "$path: [dict size $seen] leakage states of [llength $states]" }
        if {![close_to [liberty::attr $cg cell_leakage_power] [own_mean $vals]]} { fail "$path: cell_leakage_power [liberty::attr $cg cell_leakage_power], mean of the states [own_mean $vals]" }
        # Input pins: mean inside its range; capacitance the mean of rise and fall.
        foreach pin $ins {
            set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
            if {$pg eq ""} { fail "$path: no pin $pin" }
            foreach e {rise fall} {
                lassign [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]] lo hi
                set m [liberty::attr $pg ${e}_capacitance]
                if {!($lo <= $m && $m <= $hi)} { fail "$path: $pin ${e}_capacitance $m outside its range $lo..$hi" }
            }
            if {![close_to [liberty::attr $pg capacitance] [expr {([liberty::attr $pg rise_capacitance] + [liberty::attr $pg fall_capacitance]) / 2.0}]]} { fail "$path: $pin capacitance is not the mean of rise and fall" }
        }
        # Output: the function is the spec's in every state.
        set xg [lindex [liberty::groups [liberty::children $cg] pin $output] 0]
        set func [liberty::attr $xg function]
        foreach s [own_states $ins] {
            if {[own_liberty_value $func $s] != [own_value $expr $s]} { fail "$path: function '$func' wrong in state $s" }
        }
        # The output's three_state: the spec's three_state input, or none.
        if {[liberty::attr $xg three_state ""] ne [ts_input $cell]} { fail "$path: $cell three_state '[liberty::attr $xg three_state ""]', the spec's '[ts_input $cell]'" }
        # Timing groups: exactly the kit's form for the function; a non_unate group holds the entry-wise
        # greatest of the pin's `when` groups.
        set groups [timing_of $cg $output]
        if {[lsort [dict keys $groups]] ne [own_groups $cell]} { fail "$path: timing groups [lsort [dict keys $groups]], the function gives [own_groups $cell]" }
        dict for {key tg} $groups {
            lassign $key pin sense when type
            # The tables of the group's type and no other; a disable table one figure across the loads.
            set kinds [lsort [lmap n [liberty::children $tg] {expr {[lindex $n 0] eq "group" ? [lindex $n 1] : [continue]}}]]
            if {$kinds ne [lsort [own_kinds $type]]} { fail "$path: $cell $key tables $kinds, want [own_kinds $type]" }
            if {$type eq "three_state_disable"} {
                foreach kind [own_kinds $type] { foreach row [values_of $tg $kind] { if {[llength [lsort -unique -real $row]] != 1} { fail "$path: $cell disable $kind row differs across the loads: $row" } } }
            }
            if {$sense ne "non_unate"} continue
            set whens [lmap k [dict keys $groups] {expr {[lindex $k 0] eq $pin && [lindex $k 2] ne "" ? $k : [continue]}}]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set want [own_greatest [lmap k $whens {values_of [dict get $groups $k] $kind}]]
                foreach r [values_of $tg $kind] w $want { foreach x $r y $w { if {!([close_to $x $y])} { fail "$path: $pin non_unate $kind entry $x, greatest of the states $y" } } }
            }
        }
    }
}

foreach where {lib build/lib} {
    foreach corner [spec::corners] {
        gate "$where/[own_libname $corner].lib follows the kit's conventions (units, thresholds, when groups, footprint, area, function, timing groups, non_unate greatest)" [list apply {{where corner} {
            set lef [file join [expr {$where eq "lib" ? $::tl::root : $::tl::build}] lib etchmux_stdcell.lef]
            check_conventions [file join $::tl::root $where [own_libname $corner].lib] $corner $lef
        }} $where $corner]
    }
}

# ---- each output's min_capacitance and max_capacitance: the spec's rows for the cell's drive ----

# The output pins of every cell group of a Liberty TEXT, read here with the tests' own brace reader
# (tl::brace_block), not the flow's: {cell {min MIN max MAX} ...}, MIN or MAX "" when the pin has no such
# attribute, "twice" when it has it more than once. An error when a cell has no output pin or two.
proc own_output_caps {text} {
    set out {}
    set from 0
    while {![catch {tl::brace_block $text {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{} $from} r]} {
        lassign $r s o c
        regexp -start $s {cell\s*\(\s*"?([A-Za-z0-9_]+)} $text -> cell
        set body [string range $text $o $c]
        set outs {}
        set at 0
        while {![catch {tl::brace_block $body {pin\s*\(\s*"?[A-Za-z0-9_]+"?\s*\)\s*\{} $at} p]} {
            lassign $p ps po pc
            set pin [string range $body $po $pc]
            # The pin's own attributes: its text outside the groups nested in it.
            set own $pin
            while {![catch {tl::brace_block $own {\n\s*\w+\s*\([^)]*\)\s*\{} 0} q]} {
                lassign $q qs qo qc
                set own [string replace $own [expr {$qs + 1}] $qc ""]
            }
            if {[regexp {\mdirection\s*:\s*output\s*;} $own]} {
                set caps {}
                foreach a {min max} {
                    set got [regexp -all -inline "\\m${a}_capacitance\\s*:\\s*(\[^;\\s\]+)\\s*;" $own]
                    dict set caps $a [expr {[llength $got] == 0 ? "" : ([llength $got] == 2 ? [lindex $got 1] : "twice")}]
                }
                lappend outs $caps
            }
            set at [expr {$pc + 1}]
        }
        if {[llength $outs] != 1} { error "cell $cell has [llength $outs] output pins" }
        dict set out $cell [lindex $outs 0]
        set from [expr {$c + 1}]
    }
    return $out
}
# The spec's liberty table row NAME, read here from the specification's text.
proc own_liberty_row {name} {
    if {![regexp -line "^\\| $name \\| (\[^|\]*) \\|" [tl::read_file [file join $::tl::root docs spec.md]] -> v]} { error "the spec's liberty table has no row $name" }
    return [string trim $v]
}
# The problems of a Liberty TEXT's outputs against the spec, for every cell of the pins table: the
# output's max_capacitance the row max_capacitance_pf_x<drive>, its min_capacitance the first load of
# index_2_load_pf_x<drive>, the drive the number the cell's name ends in. A cell missing is a problem.
proc own_cap_problems {text} {
    set caps [own_output_caps $text]
    set problems {}
    foreach cell [spec::cells] {
        if {![regexp {_(\d+)$} $cell -> drive]} { error "cell $cell: its name ends in no drive" }
        if {![dict exists $caps $cell]} { lappend problems "$cell: no cell group"; continue }
        set want [dict create max [own_liberty_row max_capacitance_pf_x$drive] min [lindex [own_liberty_row index_2_load_pf_x$drive] 0]]
        foreach a {max min} {
            set got [dict get $caps $cell $a]
            if {![string is double -strict $got] || $got != [dict get $want $a]} {
                lappend problems "$cell: output ${a}_capacitance '$got', the spec's [dict get $want $a] for drive $drive"
            }
        }
    }
    return $problems
}
foreach where {lib build/lib} {
    foreach corner [spec::corners] {
        gate "$where/[own_libname $corner].lib: every cell's output max_capacitance (and min_capacitance) is the spec's for its drive" [list apply {{where corner} {
            set text [tl::read_file [file join $::tl::root $where [own_libname $corner].lib]]
            set p [own_cap_problems $text]
            if {[llength $p]} { fail [join $p "; "] }
            # Both drives of the spec are judged.
            set drives [lsort -unique [lmap c [spec::cells] {regexp -inline {\d+$} $c}]]
            if {[llength $drives] < 2} { fail "the pins table has cells of drive(s) $drives only: max_capacitance_pf_x1 and _x2 are not both judged" }
        }} $where $corner]
    }
}
# A copy of the typical library of lib/ with cell CELL's output line NAME edited by SCRIPT (on the
# line's text l; "" deletes it).
proc cap_edited {cell name script} {
    set t [tl::read_file [file join $::tl::root lib [own_libname [lindex [spec::corners] 0]].lib]]
    lassign [tl::brace_block $t "\n\\s*cell \\($cell\\)"] s o c
    if {![regexp -indices -start $o "\n\[ \]*$name : \[^;\]+;" $t m] || [lindex $m 0] > $c} { error "$cell has no $name" }
    set l [string range $t [expr {[lindex $m 0] + 1}] [lindex $m 1]]
    set new [apply [list l $script] $l]
    if {$new eq $l} { error "the edit of $cell's $name changed nothing" }
    if {$new eq ""} { return [string replace $t [lindex $m 0] [lindex $m 1] ""] }
    return [string replace $t [expr {[lindex $m 0] + 1}] [lindex $m 1] $new]
}
# Each cell in turn: its max_capacitance given the other drive's row (just past: the next drive's value
# is the nearest other figure the spec names), deleted, or written twice fails on that cell alone.
foreach cell [spec::cells] {
    fault "Liberty output capacitances: $cell's max_capacitance set to another drive's row, removed, or written twice fails on $cell alone" [list apply {{cell} {
        regexp {_(\d+)$} $cell -> drive
        set other [expr {$drive == 1 ? 2 : 1}]
        set v [own_liberty_row max_capacitance_pf_x$other]
        foreach {what script} [list "the x$other row" "regsub {: \[^;\]+;} \$l {: $v;}" removed {return ""} twice {return "$l\n$l"}] {
            set p [own_cap_problems [cap_edited $cell max_capacitance $script]]
            if {[llength $p] != 1 || ![string match "$cell: output max_capacitance *" [lindex $p 0]]} { fail "$what: problems $p, want one naming $cell's max_capacitance" }
        }
        # min_capacitance moved to the next load of index_2.
        set next [lindex [own_liberty_row index_2_load_pf_x$drive] 1]
        set p [own_cap_problems [cap_edited $cell min_capacitance "regsub {: \[^;\]+;} \$l {: $next;}"]]
        if {[llength $p] != 1 || ![string match "$cell: output min_capacitance *" [lindex $p 0]]} { fail "min_capacitance $next: problems $p" }
    }} $cell]
}
fault "Liberty output capacitances: a library without one cell of the pins table, or with a cell of two outputs, fails" {
    set t [tl::read_file [file join $::tl::root lib [own_libname [lindex [spec::corners] 0]].lib]]
    set cell [lindex [spec::cells] end]
    lassign [tl::brace_block $t "\n\\s*cell \\($cell\\)"] s o c
    set p [own_cap_problems [string replace $t $s $c ""]]
    if {$p ne [list "$cell: no cell group"]} { fail "without $cell: problems $p" }
    set two [string replace $t $o $o "\{\n    pin (Y2) \{\n      direction : output;\n    \}\n"]
    if {![catch {own_cap_problems $two} msg] || ![string match "*has 2 output pins*" $msg]} { fail "a cell of two outputs: $msg" }
}

# ---- every figure of build/lib is the characterization results', computed here ----

gate "build/lib Liberty figures are the characterization results: each leakage state, its mean, each input's capacitance mean and range, each timing table (a single group: the entry-wise greatest over the pin's states)" {
    foreach corner [spec::corners] {
        set lib [lib_tree [file join $::tl::build lib [own_libname $corner].lib]]
        foreach cell [spec::cells] {
            lassign [own_pins $cell] ins output
            set r [char::read_results $::tl::build $cell $corner]
            set cg [cell_group $lib $cell]
            set leak [dict get $r leakage]
            foreach lp [liberty::groups [liberty::children $cg] leakage_power] {
                set w [liberty::attr $lp when]
                if {![close_to [liberty::attr $lp value] [dict get $leak $w]]} { fail "$corner $cell leakage $w: [liberty::attr $lp value], results [dict get $leak $w]" }
            }
            if {![close_to [liberty::attr $cg cell_leakage_power] [own_mean [dict values $leak]]]} { fail "$corner $cell: cell_leakage_power [liberty::attr $cg cell_leakage_power], results' mean [own_mean [dict values $leak]]" }
            foreach pin $ins {
                set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
                set means {}
                foreach e {rise fall} {
                    set v [lsort -real [dict values [dict get $r capacitance $pin $e]]]
                    lassign [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]] lo hi
                    if {![close_to $lo [lindex $v 0]] || ![close_to $hi [lindex $v end]]} { fail "$corner $cell $pin ${e}_capacitance_range $lo, $hi; results' least and greatest [lindex $v 0], [lindex $v end]" }
                    if {![close_to [liberty::attr $pg ${e}_capacitance] [own_mean $v]]} { fail "$corner $cell $pin ${e}_capacitance [liberty::attr $pg ${e}_capacitance], results' mean [own_mean $v]" }
                    lappend means [own_mean $v]
                }
                if {![close_to [liberty::attr $pg capacitance] [own_mean $means]]} { fail "$corner $cell $pin capacitance [liberty::attr $pg capacitance], want [own_mean $means]" }
            }
            dict for {key tg} [timing_of $cg $output] {
                lassign $key pin sense when type
                foreach kind [own_kinds $type] {
                    if {$type eq "combinational"} {
                        set arcs [lmap a [dict get $r arcs] {expr {[dict get $a pin] eq $pin && ($when eq "" || [dict get $a when] eq $when) ? $a : [continue]}}]
                    } else {
                        # The three-state arcs of the group's kind that give this table (ts_kinds).
                        set k [expr {$type eq "three_state_enable" ? "enable" : "disable"}]
                        set arcs [lmap a [dict get $r three_state_arcs] {expr {[dict get $a kind] eq $k && $kind in [ts_kinds $k [dict get $a value]] ? $a : [continue]}}]
                    }
                    if {![llength $arcs]} { fail "$corner $cell: no results arc for the group $key $kind" }
                    set want [own_greatest [lmap a $arcs {dict get $a tables $kind}]]
                    foreach row [values_of $tg $kind] w $want { foreach x $row y $w { if {![close_to $x $y]} { fail "$corner $cell $key $kind: entry $x, results give $y" } } }
                }
            }
        }
    }
}

# ---- the writer on made-up figures, in both orders: greatest, least and mean never change places ----

# Results of the first cell at the first corner with made-up figures: the two arcs of the first input
# get crossing cell_rise tables (each the greater in every other column); the input's rise capacitance
# per state and the leakage per state come from tests/cases (minmax_capacitance.txt, minmax_leakage.txt).
# ORDER listed or reversed: the order of the arcs, the states and the leakage groups in the results.
proc made_up_results {order} {
    set cell [lindex [spec::cells] 0]
    set corner [lindex [spec::corners] 0]
    set r [char::read_results $::tl::build $cell $corner]
    lassign [own_pins $cell] ins
    set pin [lindex $ins 0]
    set mine [lsearch -all -inline -index 1 -exact [lmap a [dict get $r arcs] {list $a [dict get $a pin]}] $pin]
    set mine [lmap m $mine {lindex $m 0}]
    if {[llength $mine] != 2} { error "the case wants two arcs from $pin, the results have [llength $mine]" }
    set n1 [llength [dict get $r index_1]]; set n2 [llength [dict get $r index_2]]
    foreach k {0 1} {
        set t {}
        for {set i 0} {$i < $n1} {incr i} {
            set row {}
            for {set j 0} {$j < $n2} {incr j} { lappend row [expr {0.1 + 0.01 * $i + 0.001 * $j + (($j + $k) % 2 ? 0.005 : 0.0)}] }
            lappend t $row
        }
        set a [lindex $mine $k]; dict set a tables cell_rise $t; lset mine $k $a
    }
    set others [lmap a [dict get $r arcs] {expr {[dict get $a pin] eq $pin ? [continue] : $a}}]
    set caps {}
    foreach l [split [tl::read_file [file join $::tl::root tests cases minmax_capacitance.txt]] \n] { if {[string is double -strict [string trim $l]]} { lappend caps [string trim $l] } }
    set states [dict keys [dict get $r capacitance $pin rise]]
    if {[llength $states] != [llength $caps]} { error "minmax_capacitance.txt has [llength $caps] values for [llength $states] states" }
    set leak {}
    foreach l [split [tl::read_file [file join $::tl::root tests cases minmax_leakage.txt]] \n] { if {[llength $l] == 2 && [string index $l 0] ne "#"} { lappend leak {*}$l } }
    if {$order eq "reversed"} { set mine [lreverse $mine]; set caps [lreverse $caps]; set leak [lreverse $leak]; set leak [concat {*}[lmap {v w} $leak {list $w $v}]] }
    dict set r arcs [concat $mine $others]
    set rise {}
    foreach s $states c $caps { dict set rise $s $c }
    dict set r capacitance $pin rise $rise
    dict set r leakage $leak
    # The summaries the writer reads, recomputed by the characterizer's own procedure (under test).
    dict set r capacitance $pin rise_summary [char::min_mean_max [dict values $rise]]
    dict set r leakage_summary [char::leakage_summary $leak]
    return [list $r $pin]
}
foreach order {listed reversed} {
    gate "liberty::write on made-up figures ($order): the single group holds the entry-wise greatest, the range the least and greatest capacitance, cell_leakage_power the mean" [list apply {{order} {
        lassign [made_up_results $order] r pin
        set cell [dict get $r cell]
        set text [liberty::write [dict get $r corner] [list $r] [dict create $cell 1.0] "test"]
        set cg [cell_group [lindex [liberty::groups [liberty::parse $text] library] 0] $cell]
        lassign [own_pins $cell] ins output
        set groups [timing_of $cg $output]
        set tg [dict get $groups [list $pin positive_unate "" combinational]]
        set i 0
        foreach row [values_of $tg cell_rise] {
            set j 0
            foreach x $row {
                # By construction the greater of the two tables is 0.1 + 0.01 i + 0.001 j + 0.005.
                set want [expr {0.1 + 0.01 * $i + 0.001 * $j + 0.005}]
                if {![close_to $x $want]} { fail "$order: $pin cell_rise \[$i\]\[$j\] = $x, the greatest is $want" }
                incr j
            }
            incr i
        }
        set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
        # tests/cases/minmax_capacitance.txt: least 0.0031, greatest 0.0059, mean 0.0045.
        lassign [liberty::numbers [liberty::complex $pg rise_capacitance_range]] lo hi
        if {$lo != 0.0031 || $hi != 0.0059} { fail "$order: rise_capacitance_range $lo, $hi; the case's least and greatest are 0.0031, 0.0059" }
        if {![close_to [liberty::attr $pg rise_capacitance] 0.0045]} { fail "$order: rise_capacitance [liberty::attr $pg rise_capacitance], the case's mean 0.0045" }
        # tests/cases/minmax_leakage.txt: mean 246.65625.
        if {![close_to [liberty::attr $cg cell_leakage_power] 246.65625]} { fail "$order: cell_leakage_power [liberty::attr $cg cell_leakage_power], the case's mean 246.65625" }
    }} $order]
}

# ---- three-state groups on made-up figures, in both orders: each table the greatest over its arcs ----

# The first three-state cell of the pins table; an error when there is none.
proc first_ts_cell {} {
    set cells [ts_cells]
    if {![llength $cells]} { error "the spec's pins table has no cell with a three_state input" }
    return [lindex $cells 0]
}
# Results of the first three-state cell at the first corner with a second copy of each enable and disable
# arc added (a made-up state "nokit"), so that every table of the enable group (cell_rise, rise_transition
# from the arcs to 1, cell_fall, fall_transition from those to 0) and of the disable group (cell_fall from
# the arcs from 1, cell_rise from those from 0) comes from two arcs; the two tables of each cross (each
# the greater in every other column). ORDER listed or reversed: the order of the arcs.
proc made_up_ts_results {order} {
    set cell [first_ts_cell]
    set r [char::read_results $::tl::build $cell [lindex [spec::corners] 0]]
    set n1 [llength [dict get $r index_1]]; set n2 [llength [dict get $r index_2]]
    set arcs {}
    foreach a [dict get $r three_state_arcs] {
        set kind [dict get $a kind]
        foreach k {0 1} {
            set b $a
            if {$k} { dict set b when nokit; dict set b state {nokit 1} }
            foreach table [dict keys [dict get $a tables]] {
                set t {}
                for {set i 0} {$i < $n1} {incr i} {
                    set row {}
                    for {set j 0} {$j < $n2} {incr j} {
                        # A disable table holds one figure across the loads: its rows cross instead.
                        set c [expr {$kind eq "disable" ? $i : $j}]
                        lappend row [expr {0.1 + 0.01 * $i + ($kind eq "disable" ? 0.0 : 0.001 * $j) + (($c + $k) % 2 ? 0.005 : 0.0)}]
                    }
                    lappend t $row
                }
                dict set b tables $table $t
            }
            lappend arcs $b
        }
    }
    if {$order eq "reversed"} { set arcs [lreverse $arcs] }
    dict set r three_state_arcs $arcs
    return $r
}
foreach order {listed reversed} {
    gate "liberty::write on made-up three-state figures ($order): every table of the enable group (cell_rise, rise_transition, cell_fall, fall_transition) and of the disable group (cell_rise, cell_fall) holds the entry-wise greatest of the two arcs that give it" [list apply {{order} {
        set r [made_up_ts_results $order]
        set cell [dict get $r cell]
        lassign [own_pins $cell] ins output
        set ts [ts_input $cell]
        set text [liberty::write [dict get $r corner] [list $r] [dict create $cell 1.0] "test"]
        set groups [timing_of [cell_group [lindex [liberty::groups [liberty::parse $text] library] 0] $cell] $output]
        foreach {type kind} {three_state_enable cell_rise three_state_enable rise_transition three_state_enable cell_fall
                             three_state_enable fall_transition three_state_disable cell_rise three_state_disable cell_fall} {
            set sense [expr {$type eq "three_state_enable" ? "negative_unate" : "positive_unate"}]
            set tg [dict get $groups [list $ts $sense "" $type]]
            set i 0
            foreach row [values_of $tg $kind] {
                set j 0
                foreach x $row {
                    # By construction the greater of the two tables is 0.1 + 0.01 i (+ 0.001 j) + 0.005.
                    set want [expr {0.1 + 0.01 * $i + ($type eq "three_state_disable" ? 0.0 : 0.001 * $j) + 0.005}]
                    if {![close_to $x $want]} { fail "$order: $type $kind \[$i\]\[$j\] = $x, the greatest is $want" }
                    incr j
                }
                incr i
            }
        }
    }} $order]
}

# ---- OpenSTA shows the four three-state arcs and the combinational ones of every three-state cell ----

# The typical library of build/lib with the first three-state cell's timing group of TYPE edited by
# SCRIPT (a body with the group's text in g, returning the new text); written to a scratch file.
proc ts_lib_edited {name type script} {
    set corner [lindex [spec::corners] 0]
    set t [tl::read_file [file join $::tl::build lib [own_libname $corner].lib]]
    set cell [first_ts_cell]
    lassign [tl::brace_block $t "cell \\($cell\\)"] cs co cc
    set from $co
    while 1 {
        lassign [tl::brace_block $t {timing \(\) } $from] gs go gc
        if {$gs > $cc} { error "$cell has no timing group of type $type" }
        set g [string range $t $gs $gc]
        if {[string match "*timing_type : $type;*" $g]} break
        set from [expr {$gc + 1}]
    }
    set g2 [apply [list g $script] $g]
    if {$g2 eq $g} { error "$name: the edit changed nothing" }
    set path [tl::scratch sta_$name]/[own_libname $corner].lib
    tl::write_file $path [string replace $t $gs $gc $g2]
    return $path
}
# G with its table KIND removed.
proc drop_table {g kind} {
    lassign [tl::brace_block $g "$kind \\("] s o c
    return [string replace $g [expr {[string last "\n" $g $s] + 1}] [expr {$c + 1}] ""]
}
foreach {name type kinds arc} {
    enable_rise  three_state_enable   {cell_rise rise_transition} {tristate enable: v -> Z1}
    enable_fall  three_state_enable   {cell_fall fall_transition} {tristate enable: v -> Z0}
    disable_rise three_state_disable  {cell_rise}                 {tristate disable: ^ -> 0Z}
    disable_fall three_state_disable  {cell_fall}                 {tristate disable: ^ -> 1Z}
    comb_rise    combinational        {cell_rise rise_transition} {combinational: v -> ^}
} {
    fault "OpenSTA four-arc check: a copy of build/lib with the first three-state cell's $arc arc removed ($type [join $kinds { and }] removed) fails, naming the arc" [list apply {{name type kinds arc} {
        set path [ts_lib_edited $name $type "foreach k [list $kinds] { set g \[drop_table \$g \$k\] }; set g"]
        if {![catch {liberty::sta_check $path [spec::cells] [tl::scratch sta_run_$name]} msg]} { fail "the check passed" }
        if {![string match "*[first_ts_cell]: arc * -> *: $arc missing*" $msg]} { fail "the check failed, but does not name the arc '$arc' as missing: $msg" }
    }} $name $type $kinds $arc]
}
fault "OpenSTA check: a three-state cell's enable group without its rise_transition fails (OpenSTA's warning is allowed at disable groups only)" {
    set path [ts_lib_edited enable_no_transition three_state_enable {drop_table $g rise_transition}]
    if {![catch {liberty::sta_check $path [spec::cells] [tl::scratch sta_run_enable_no_transition]} msg]} { fail "the check passed" }
    if {![string match "*missing rise_transition*" $msg]} { fail "the check failed, but not on OpenSTA's warning: $msg" }
}
fault "OpenSTA check: a three-state cell's disable group of the wrong sense (negative_unate) fails, naming the arcs missing and extra" {
    set path [ts_lib_edited disable_sense three_state_disable {string map {"timing_sense : positive_unate;" "timing_sense : negative_unate;"} $g}]
    if {![catch {liberty::sta_check $path [spec::cells] [tl::scratch sta_run_disable_sense]} msg]} { fail "the check passed" }
    if {![string match "*tristate disable: ^ -> 0Z missing*" $msg] || ![string match "*tristate disable: v -> 0Z extra*" $msg]} { fail "the check failed, but does not name the disable arcs: $msg" }
}
fault "liberty::sta_arcs: report_lib_cell output with an unparsed line, or without its Timing arcs section, fails" {
    set good "ARCS BEGIN nokit\nCell nokit\n\nTiming arcs\n A -> Z\n  combinational\n  ^ -> v\nARCS END nokit"
    if {[liberty::sta_arcs $good nokit] ne [list "A -> Z: combinational: ^ -> v"]} { fail "the made-up report was not read: [liberty::sta_arcs $good nokit]" }
    foreach {what text} [list \
        "an unparsed line" [string map {"  ^ -> v" "  ^ -> v\n nokit garbled"} $good] \
        "no Timing arcs section" [string map {"Timing arcs" "Timing"} $good] \
        "no report" "CELL nokit 1"] {
        if {![catch {liberty::sta_arcs $text nokit} msg]} { fail "$what was read: $msg" }
    }
}
gate "OpenSTA check: OpenSTA shows, for every three-state cell of build/lib at every corner, the combinational arcs and the four three-state arcs this file works out" {
    foreach corner [spec::corners] {
        set out [liberty::sta_check [file join $::tl::build lib [own_libname $corner].lib] [spec::cells] [tl::scratch sta_arcs_$corner]]
        foreach cell [ts_cells] {
            lassign [own_pins $cell] ins output
            set ts [ts_input $cell]
            # This file's own reading of report_lib_cell: the lines after "Timing arcs" up to the end marker.
            if {![regexp "ARCS BEGIN $cell\n(.*?)\nARCS END $cell" $out -> body]} { fail "$corner: no report_lib_cell of $cell" }
            set body [string range $body [string first "Timing arcs" $body] end]
            foreach e {{v -> Z1} {v -> Z0}} { if {![regexp "\n $ts -> $output\n  tristate enable\n(  \[^\n\]+\n)*  [string map {^ \\^} $e]" $body]} { fail "$corner $cell: OpenSTA shows no enable $e: $body" } }
            foreach e {{^ -> 0Z} {^ -> 1Z}} { if {![regexp "\n $ts -> $output\n  tristate disable\n(  \[^\n\]+\n)*  [string map {^ \\^} $e]" $body]} { fail "$corner $cell: OpenSTA shows no disable $e: $body" } }
            foreach a [ts_comb_arcs $cell] {
                set es [expr {[lindex $a 2] eq "positive_unate" ? {{^ -> ^} {v -> v}} : {{^ -> v} {v -> ^}}}]
                foreach e $es { if {![regexp "\n [lindex $a 0] -> $output\n  combinational\n(  \[^\n\]+\n)*  [string map {^ \\^} $e]" $body]} { fail "$corner $cell: OpenSTA shows no [lindex $a 0] $e: $body" } }
            }
        }
    }
}

# ---- the set of entries written: a missing, extra or repeated one fails ----

# {start open close} of the first brace block whose head matches RE at or after FROM; START is the
# beginning of the head's line.
proc block_at {text re {from 0}} {
    lassign [tl::brace_block $text $re $from] at open close
    return [list [expr {[string last "\n" $text $at] + 1}] $open $close]
}
# The span {start close} of the timing group from PIN whose body matches BODY_RE.
proc timing_span {text pin {body_re ""}} {
    set from 0
    while {![catch {block_at $text {timing \(\) \{} $from} b]} {
        lassign $b start open close
        set body [string range $text $open $close]
        if {[string match "*related_pin : \"$pin\";*" $body] && ($body_re eq "" || [regexp -- $body_re $body])} { return [list $start $close] }
        set from [expr {$close + 1}]
    }
    error "no timing group from $pin matching /$body_re/"
}
# Text with the lines of span {start close} removed (through the newline after CLOSE), or repeated.
proc drop_span {text span} { lassign $span a b; return [string replace $text $a [expr {$b + 1}] ""] }
proc repeat_span {text span} { lassign $span a b; set part [string range $text $a [expr {$b + 1}]]; return [string replace $text $a [expr {$b + 1}] $part$part] }

# flow/liberty.tcl judges each library it writes, as written, with the independent re-simulation's check
# of the entries (resim::judge_file, flow/resim.tcl). Its FAIL rows on a copy of the committed typ library
# edited by SCRIPT (a body with the text in t).
proc judged_fails {what script} {
    set corner [lindex [spec::corners] 0]
    set name [own_libname $corner].lib
    set t [tl::read_file [file join $::tl::root lib $name]]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { error "$what: the edit changed nothing" }
    set path [tl::scratch judged_[regsub -all {[^A-Za-z0-9]+} $what _]]/$name
    tl::write_file $path $t2
    return [lsearch -all -inline -glob [dict get [resim::judge_file $path $corner [spec::cells]] rows] "FAIL *"]
}
# The edited copy must fail the check with a row matching REASON.
proc check_damaged {what script reason} {
    set fails [judged_fails $what $script]
    if {![llength $fails]} { fail "$what passed the entry check" }
    if {![regexp -- $reason [join $fails \n]]} { fail "$what failed, but not for /$reason/: [join $fails { | }]" }
}
foreach where {lib build/lib} {
    gate "the entries of $where's libraries, judged as flow/liberty.tcl judges what it writes: none failing, and as many as the spec and the functions name" [list apply {{where} {
        foreach corner [spec::corners] {
            set judged [resim::judge_file [file join $::tl::root $where [own_libname $corner].lib] $corner [spec::cells]]
            set fails [lsearch -all -inline -glob [dict get $judged rows] "FAIL *"]
            if {[llength $fails]} { fail "$where $corner: [join $fails { | }]" }
            # Counted here: the library's 9 thresholds (input, output, slew lower and slew upper, each for
            # rise and fall, and slew_derate_from_library); per cell cell_leakage_power, every leakage state,
            # the output pin and its function (and a three-state cell's three_state), per input its pin and
            # five capacitance entries, per timing group of the kit's form the group, its sense, its
            # timing_type and its tables (four; a three_state_disable group two).
            set want 9
            foreach c [spec::cells] {
                lassign [own_pins $c] ins
                incr want [expr {1 + [llength [ts_leak_whens $c]] + 2 + ([ts_input $c] ne "") + 6 * [llength $ins]}]
                foreach g [own_groups $c] { incr want [expr {3 + [llength [own_kinds [lindex $g 3]]]}] }
            }
            if {[dict get $judged judged] != $want} { fail "$where $corner: [dict get $judged judged] entries judged, the spec and the functions name $want" }
        }
    }} $where]
}
fault "liberty entries: a leakage group removed fails" {
    check_damaged "a leakage group removed" { lassign [block_at $t {leakage_power \(\) \{}] s o c; drop_span $t [list $s $c] } {entry leakage_power when \S+: missing}
}
fault "liberty entries: the non_unate timing group of S removed fails" {
    check_damaged "the non_unate group removed" { drop_span $t [timing_span $t S {timing_sense : non_unate;}] } {entry timing S -> X: missing}
}
fault "liberty entries: a timing group repeated fails" {
    check_damaged "the A0 group repeated" { repeat_span $t [timing_span $t A0] } {entry timing A0 -> X: given 2 times}
}
fault "liberty entries: a timing group's cell_fall table removed (one edge missing) fails" {
    check_damaged "A1's cell_fall removed" {
        lassign [timing_span $t A1] a b
        lassign [block_at $t {cell_fall \(} $a] s o c
        if {$c > $b} { error "no cell_fall in A1's group" }
        drop_span $t [list $s $c]
    } {entry timing A1 -> X cell_fall: missing}
}
fault "liberty entries: an input capacitance removed fails" {
    check_damaged "A1's capacitance removed" {
        lassign [block_at $t {pin \(A1\) \{}] s o c
        set at [string first "\n      capacitance :" $t $o]
        if {$at < 0 || $at > $c} { error "no capacitance in pin A1" }
        string replace $t [expr {$at + 1}] [string first "\n" $t [expr {$at + 1}]] ""
    } {entry pin A1 capacitance: missing}
}
fault "liberty entries: a cell repeated fails" {
    set cell [lindex [spec::cells] 0]
    check_damaged "the cell repeated" "lassign \[block_at \$t {  cell \\($cell\\) \\\{}\] s o c; repeat_span \$t \[list \$s \$c\]" "entry cell $cell: given 2 times"
}
fault "liberty::write: no cell to write is an error, never an empty library" {
    if {![catch {liberty::write [lindex [spec::corners] 0] {} {} test} msg]} { fail "a library with no cell was written" }
    if {![string match "*no cell*" $msg]} { fail "unexpected reason: $msg" }
}

fault "liberty.tcl: results with an arc missing fail the gate, naming it, and write no library" {
    set b [product_copy arc_missing]
    file delete -force $b/lib
    set cell [lindex [spec::cells] 0]
    set corner [lindex [spec::corners] 0]
    set p $b/char/$cell/$corner/results.tcl
    set r [char::read_results $b $cell $corner]
    dict set r arcs [lrange [dict get $r arcs] 1 end]
    char::write_results $p $r
    lassign [run_step [file join $::tl::root flow liberty.tcl] -build $b] code out
    if {$code != 1 || ![regexp {VERDICT: fail char liberty: results of [^:]*: .*missing: arc } $out]} { fail "exit $code: $out" }
    if {[llength [glob -nocomplain -directory $b/lib *.lib]]} { fail "a library was written" }
}

# ---- each table the steps read, emptied in a copy of the sources ----

foreach {script table pattern} {
    liberty pins    {pins table lists no cell}
    liberty corners {corners table lists no corner}
    liberty liberty {table 'liberty' has no row}
    verilog pins    {pins table lists no cell}
    verilog corners {corners table lists no corner}
} {
    fault "$script.tcl: the spec's $table table emptied fails the char gate, naming it, and writes no view" [list apply {{script table pattern} {
        set d [tl::source_copy empty_${script}_$table]
        tl::empty_table $d/docs/spec.md $table
        set b [product_copy empty_${script}_${table}_build]
        # Only the step's own output goes: liberty.tcl must write no .lib, verilog.tcl no .v.
        if {$script eq "liberty"} { file delete {*}[glob -directory $b/lib *.lib] }
        lassign [run_step $d/flow/$script.tcl -root $d -build $b] code out
        if {$code != 1 || ![regexp -line "^VERDICT: fail char .*$pattern" $out]} { fail "exit $code: $out" }
        if {![regexp $pattern [tl::read_file $b/results/char.fail]]} { fail "char.fail does not give the reason" }
        set ext [expr {$script eq "liberty" ? "lib" : "v"}]
        if {[llength [glob -nocomplain -directory $b/lib *.$ext]]} { fail "a .$ext view was written" }
    }} $script $table $pattern]
}

# ---- narrowing options: never build/results; the verdict under the scratch folder ----

fault "liberty.tcl and verilog.tcl: -netlist-any, -corner, -cell, -lib, -out without a scratch folder stop with exit 2 and leave build/results untouched" {
    set d [tl::source_copy narrow_noscratch]
    tl::write_file $d/build/results/char.pass "from an earlier run\n"
    set cell [lindex [spec::cells] 0]
    foreach {script opts} [list liberty {-netlist-any 1} liberty [list -corner [lindex [spec::corners] 0]] liberty [list -cell $cell] \
            verilog [list -lib $d/x.lib] verilog [list -out $d/x.v] verilog [list -cell $cell]] {
        lassign [run_step $d/flow/$script.tcl {*}$opts] code out
        if {$code != 2 || ![string match "*narrow the check*no result written*" $out]} { fail "$script.tcl $opts: exit $code: $out" }
    }
    if {[glob -nocomplain -directory $d/build/results *] ne [list $d/build/results/char.pass] || [tl::read_file $d/build/results/char.pass] ne "from an earlier run\n"} {
        fail "build/results changed: [glob -nocomplain -directory $d/build/results *]"
    }
}

# The product's char verdict and views, to show a narrowed run leaves them as they were.
proc product_state {} {
    set out {}
    foreach f [lsort [concat [glob -nocomplain -directory [file join $::tl::build results] char.*] [glob -nocomplain -directory [file join $::tl::build lib] *.lib *.v]]] {
        lappend out $f [file mtime $f] [md5_of $f]
    }
    return $out
}

gate "liberty.tcl -netlist-any 1 -scratch DIR (and -corner): reads and writes under DIR, verdict in DIR/results, build/results and build/lib untouched" {
    set before [product_state]
    set s [product_copy narrow_liberty]
    file delete -force $s/lib
    lassign [run_step [file join $::tl::root flow liberty.tcl] -netlist-any 1 -scratch $s] code out
    if {$code != 0 || ![file exists $s/results/char.pass]} { fail "exit $code, no $s/results/char.pass: $out" }
    foreach corner [spec::corners] { if {![file exists $s/lib/[own_libname $corner].lib]} { fail "no $s/lib/[own_libname $corner].lib" } }
    set s2 [product_copy narrow_liberty_corner]
    file delete -force $s2/lib
    set corner [lindex [spec::corners] 0]
    lassign [run_step [file join $::tl::root flow liberty.tcl] -corner $corner -scratch $s2] code out
    if {$code != 0 || ![file exists $s2/results/char.pass]} { fail "-corner: exit $code: $out" }
    if {[lsort [glob -directory $s2/lib -tails *.lib]] ne [list [own_libname $corner].lib]} { fail "-corner $corner wrote [glob -directory $s2/lib -tails *]" }
    if {[product_state] ne $before} { fail "build/results or build/lib changed" }
}

gate "verilog.tcl -cell C -scratch DIR: the model from DIR/lib, written to DIR/lib, verdict in DIR/results, build/results and build/lib untouched" {
    set before [product_state]
    set s [product_copy narrow_verilog]
    set cell [lindex [spec::cells] 0]
    lassign [run_step [file join $::tl::root flow verilog.tcl] -cell $cell -scratch $s] code out
    if {$code != 0 || ![file exists $s/results/char.pass] || ![file exists $s/lib/etchmux_stdcell.v]} { fail "exit $code: $out" }
    if {![string match "*module $cell *" [tl::read_file $s/lib/etchmux_stdcell.v]]} { fail "no module $cell in the model" }
    if {[product_state] ne $before} { fail "build/results or build/lib changed" }
}

# ---- Verilog ----

gate "lib/etchmux_stdcell.v compiles in Icarus Verilog and gives the spec's function in every state" {
    set n [verilog::run_check [file join $::tl::root lib etchmux_stdcell.v] [tl::scratch verilog_ok]]
    set want 0
    foreach c [spec::cells] { lassign [own_pins $c] ins; incr want [expr {1 << [llength $ins]}] }
    if {$n != $want} { fail "$n states checked, the cells have $want" }
}

fault "a Verilog model with its data inputs swapped is caught by the Icarus run" {
    set d [tl::scratch verilog_swap]
    set t [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
    set n [regsub {assign X = S \? A1 : A0;} $t {assign X = S ? A0 : A1;} t]
    if {!$n} { fail "no assign line to damage" }
    tl::write_file $d/bad.v $t
    if {![catch {verilog::run_check $d/bad.v $d} msg]} { fail "the swapped model passed" }
    if {![string match "*differ from the spec's functions*" $msg]} { fail "failed, but not on the outputs: $msg" }
}

# ---- a Liberty that cannot be read fails ----

fault "a truncated Liberty fails OpenSTA's read and the parser" {
    set d [tl::scratch truncated]
    set t [tl::read_file [file join $::tl::root lib [own_libname [lindex [spec::corners] 0]].lib]]
    tl::write_file $d/t.lib [string range $t 0 [expr {[string length $t] * 2 / 3}]]
    if {![catch {liberty::sta_check $d/t.lib [spec::cells] $d} msg]} { fail "OpenSTA read the truncated Liberty cleanly" }
    if {![string match "OpenSTA on *t.lib*" $msg]} { fail "unexpected OpenSTA failure: $msg" }
    if {![catch {liberty::read $d/t.lib} msg]} { fail "liberty::read accepted the truncated file" }
    if {![string match "*t.lib: liberty: *" $msg]} { fail "the parser failed, but not on the file: $msg" }
}

fault "a garbled Liberty attribute (unknown timing_sense) fails OpenSTA's read" {
    set d [tl::scratch garbled]
    set t [tl::read_file [file join $::tl::root lib [own_libname [lindex [spec::corners] 0]].lib]]
    if {![regsub {timing_sense : positive_unate;} $t {timing_sense : positiv_unate;} t]} { fail "nothing to garble" }
    tl::write_file $d/g.lib $t
    if {![catch {liberty::sta_check $d/g.lib [spec::cells] $d} msg]} { fail "OpenSTA read the garbled Liberty with no warning" }
    if {![string match "OpenSTA on *g.lib*" $msg]} { fail "unexpected failure: $msg" }
}

fault "a missing Liberty fails OpenSTA's read" {
    set d [tl::scratch missing]
    if {![catch {liberty::sta_check $d/none.lib [spec::cells] $d} msg]} { fail "a missing file passed" }
    if {![string match "OpenSTA on *none.lib*" $msg]} { fail "unexpected failure: $msg" }
}

fault "a missing OpenSTA fails the check" {
    set d [tl::scratch no_sta]
    file mkdir $d/bin
    file link -symbolic $d/bin/tclsh [info nameofexecutable]
    tl::write_file $d/run.tcl "source [list [file join $::tl::root flow liberty.tcl]]
        liberty::sta_check [list [file join $::tl::root lib [own_libname [lindex [spec::corners] 0]].lib]] [list [spec::cells]] [list $d]"
    set out [tl::expect_fail "sta_check with no sta on PATH" env PATH=$d/bin [info nameofexecutable] $d/run.tcl]
    if {![string match "*sta*not on PATH*" $out]} { fail "unexpected failure text: $out" }
}

fault "liberty.tcl fails with no characterization results" {
    set b [tl::scratch no_results]
    set out [tl::expect_fail "liberty without results" tclsh [file join $::tl::root flow liberty.tcl] -build $b]
    if {![string match "*VERDICT: fail char liberty: no characterization results*" $out]} { fail "unexpected failure text: $out" }
    if {![file exists $b/results/char.fail]} { fail "no char.fail under $b/results" }
}
