# Liberty and Verilog views (flow/liberty.tcl, flow/verilog.tcl): OpenSTA reads each Liberty cleanly, the
# libraries follow the kit's conventions, the Verilog model runs in Icarus Verilog with the spec's
# function. Checks the committed lib/ files and the regenerated build/lib/ ones.
source [file join $::tl::root flow verilog.tcl]

set cells [char::project_cells]
set libnames [lmap c [char::corners] {liberty::library_name $c}]
set stadir [file join $::tl::build tests test_liberty sta]

foreach where {lib build/lib} {
    foreach n $libnames {
        gate "OpenSTA reads $where/$n.lib with no warning or error" [list liberty::sta_check [file join $::tl::root $where $n.lib] $cells $stadir]
    }
}

# The conventions, read back from the committed files.
proc check_conventions {path corner} {
    set ci [char::corner_info $corner]
    set tree [liberty::read $path]
    set lib [lindex [liberty::groups $tree library] 0]
    if {[lindex $lib 2 0] ne [liberty::library_name $corner]} { fail "$path: library [lindex $lib 2 0]" }
    foreach {a want} [list time_unit 1ns leakage_power_unit 1pW voltage_unit 1V current_unit 1uA \
            slew_lower_threshold_pct_rise 20 slew_upper_threshold_pct_fall 80 input_threshold_pct_rise 50 \
            output_threshold_pct_fall 50 slew_derate_from_library 1 nom_voltage [expr {double([dict get $ci supply])}] \
            nom_temperature [dict get $ci temp]] {
        set v [liberty::attr $lib $a]
        if {$v ne $want && !([string is double -strict $v] && [string is double -strict $want] && $v == $want)} { fail "$path: $a is '$v', want '$want'" }
    }
    if {[liberty::complex $lib capacitive_load_unit] ne {1 pf}} { fail "$path: capacitive_load_unit [liberty::complex $lib capacitive_load_unit]" }
    set kitfoot {}
    set kl [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $ci kit_liberty]]
    foreach {- f} [regexp -all -inline {cell_footprint : "([^"]+)"} [tl::read_file $kl]] { dict set kitfoot $f 1 }
    foreach cell [char::project_cells] {
        set info [char::cell_info $cell]
        set cg [lindex [liberty::groups [liberty::children $lib] cell $cell] 0]
        if {$cg eq ""} { fail "$path: no cell $cell" }
        set fp [liberty::attr $cg cell_footprint]
        if {[dict exists $kitfoot $fp]} { fail "$path: $cell has footprint '$fp', a kit footprint (the resizer could swap them)" }
        set area [char::lef_area [file join $::tl::root lib etchmux_stdcell.lef] $cell]
        if {abs([liberty::attr $cg area] - $area) > 1e-4} { fail "$path: $cell area [liberty::attr $cg area], LEF says $area" }
        # `when` groups: every input state exactly once; cell_leakage_power their mean.
        set states [lmap s [char::states [dict get $info inputs]] {char::when_text $s}]
        set seen {}; set sum 0.0
        foreach lp [liberty::groups [liberty::children $cg] leakage_power] {
            set w [liberty::attr $lp when]
            if {$w ni $states} { fail "$path: leakage when '$w' is not an input state" }
            if {[dict exists $seen $w]} { fail "$path: leakage when '$w' twice" }
            dict set seen $w 1
            set sum [expr {$sum + [liberty::attr $lp value]}]
        }
        if {[dict size $seen] != [llength $states]} { fail "$path: [dict size $seen] leakage states of [llength $states]" }
        set mean [expr {$sum / [llength $states]}]
        if {abs([liberty::attr $cg cell_leakage_power] - $mean) > 1e-5 * $mean} { fail "$path: cell_leakage_power [liberty::attr $cg cell_leakage_power], mean of the states $mean" }
        # Input pins: capacitance figures ordered; output: the function is the spec's.
        foreach pin [dict get $info inputs] {
            set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
            foreach e {rise fall} {
                lassign [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]] lo hi
                set m [liberty::attr $pg ${e}_capacitance]
                if {!($lo <= $m && $m <= $hi)} { fail "$path: $pin ${e}_capacitance $m outside its range $lo..$hi" }
            }
        }
        set xg [lindex [liberty::groups [liberty::children $cg] pin [dict get $info output]] 0]
        set func [liberty::attr $xg function]
        foreach s [char::states [dict get $info inputs]] {
            if {[liberty::eval_function $func $s] != [char::eval_function $info $s]} { fail "$path: function '$func' wrong in state $s" }
        }
        # A pin whose sense changes with the state (S of a mux): the kit's three groups, and the one with no
        # `when` holds the entry-wise greatest of the others.
        foreach pin [dict get $info inputs] {
            set tgs [lsearch -all -inline -index 1 -exact [lmap t [liberty::groups [liberty::children $xg] timing] {list $t [liberty::attr $t related_pin]}] $pin]
            set tgs [lmap t $tgs {lindex $t 0}]
            set senses [lmap t $tgs {liberty::attr $t timing_sense}]
            if {"non_unate" ni $senses} continue
            if {$senses ne {positive_unate non_unate negative_unate}} { fail "$path: $pin groups $senses, the kit's form is positive_unate non_unate negative_unate" }
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set t [lmap g $tgs {dict get [liberty::table [lindex [liberty::groups [liberty::children $g] $kind] 0]] values}]
                set want [char::table_max [list [lindex $t 0] [lindex $t 2]]]
                foreach r [lindex $t 1] w $want { foreach x $r y $w { if {abs($x - $y) > 1e-6 * $y} { fail "$path: $pin non_unate $kind entry $x, greatest of the states $y" } } }
            }
        }
    }
}

foreach c [char::corners] n $libnames {
    gate "lib/$n.lib follows the kit's conventions (units, thresholds, when groups, footprint, area, non_unate form)" [list check_conventions [file join $::tl::root lib $n.lib] $c]
}

gate "lib/etchmux_stdcell.v compiles in Icarus Verilog and gives the spec's function in every state" {
    verilog::run_check [file join $::tl::root lib etchmux_stdcell.v] [tl::scratch verilog_ok]
}

fault "a Verilog model with its data inputs swapped is caught by the Icarus run" {
    set d [tl::scratch verilog_swap]
    set t [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
    set n [regsub {assign X = S \? A1 : A0;} $t {assign X = S ? A0 : A1;} t]
    if {!$n} { fail "no assign line to damage" }
    tl::write_file $d/bad.v $t
    if {![catch {verilog::run_check $d/bad.v $d} msg]} { fail "the swapped model passed" }
}

fault "a truncated Liberty fails OpenSTA's read and the parser" {
    set d [tl::scratch truncated]
    set t [tl::read_file [file join $::tl::root lib [lindex $libnames 0].lib]]
    tl::write_file $d/t.lib [string range $t 0 [expr {[string length $t] * 2 / 3}]]
    if {![catch {liberty::sta_check $d/t.lib $cells $d} msg]} { fail "OpenSTA read the truncated Liberty cleanly" }
    if {![catch {liberty::read $d/t.lib}]} { fail "liberty::read accepted the truncated file" }
}

fault "a garbled Liberty attribute (unknown timing_sense) fails OpenSTA's read" {
    set d [tl::scratch garbled]
    set t [tl::read_file [file join $::tl::root lib [lindex $libnames 0].lib]]
    regsub {timing_sense : positive_unate;} $t {timing_sense : positiv_unate;} t
    tl::write_file $d/g.lib $t
    if {![catch {liberty::sta_check $d/g.lib $cells $d} msg]} { fail "OpenSTA read the garbled Liberty with no warning" }
}

fault "a missing Liberty fails OpenSTA's read" {
    set d [tl::scratch missing]
    if {![catch {liberty::sta_check $d/none.lib $cells $d} msg]} { fail "a missing file passed" }
}

fault "a missing OpenSTA fails the check" {
    set d [tl::scratch no_sta]
    file mkdir $d/bin
    file link -symbolic $d/bin/tclsh [info nameofexecutable]
    tl::write_file $d/run.tcl "source [list [file join $::tl::root flow liberty.tcl]]
        liberty::sta_check [list [file join $::tl::root lib [lindex $libnames 0].lib]] [list $cells] [list $d]"
    set out [tl::expect_fail "sta_check with no sta on PATH" env PATH=$d/bin [info nameofexecutable] $d/run.tcl]
    if {![string match "*sta*not on PATH*" $out]} { fail "unexpected failure text: $out" }
}

fault "liberty.tcl fails with no characterization results" {
    set b [tl::scratch no_results]
    tl::expect_fail "liberty without results" tclsh [file join $::tl::root flow liberty.tcl] -build $b
}
