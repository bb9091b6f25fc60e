# The tests' own reading of the specification's cells and functions (tests/test_char.tcl,
# tests/test_liberty.tcl and tests/test_kitcompare.tcl source it): states, function values, arcs, means
# and file names worked out here, never by the characterizer's, the Liberty writer's or the kit
# comparison's procedures (flow/charlib.tcl, flow/liberty.tcl, flow/kitcompare.tcl), so that the expected
# values of those tests are computed another way than the figures they judge. The cells and corners
# themselves are read with spec::cells and spec::corners (reading the specification, not code under test).

# A corner's suffix as the kit names its Liberty files: typ, 1.20 V, 25 C -> typ_1p20V_25C; -40 C -> m40C.
proc own_corner_suffix {corner} {
    set r [spec::row corners $corner]
    set t [dict get $r temp_c]
    return "${corner}_[string map {. p} [format %.2f [dict get $r supply_v]]]V_[expr {$t < 0 ? "m[expr {-$t}]" : $t}]C"
}
# The project's library name of a corner: etchmux_stdcell_typ_1p20V_25C.
proc own_libname {corner} { return "etchmux_stdcell_[own_corner_suffix $corner]" }

# A cell's inputs and output from the spec's pins row: every port but VDD, VSS and the output.
proc own_pins {cell} {
    set row [spec::row pins $cell]
    regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} [dict get $row function] -> out expr
    set ins {}
    foreach p [dict get $row ports] { if {$p ni [list VDD VSS $out]} { lappend ins $p } }
    return [list $ins $out $expr]
}
# Every assignment of PINS, as a list of {pin value ...}.
proc own_states {pins} {
    set out [list {}]
    foreach p $pins {
        set next {}
        foreach s $out { lappend next [concat $s [list $p 0]] [concat $s [list $p 1]] }
        set out $next
    }
    return $out
}
# The spec's expression (Verilog operators) evaluated in STATE.
proc own_value {expr state} {
    foreach {p v} $state { regsub -all "\\m$p\\M" $expr $v expr }
    return [expr "($expr) ? 1 : 0"]
}
proc own_when {state} { return [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] &] }
# The three_state input of a cell from the spec's pins row (its three_state column), "" for "-".
proc own_three_state {cell} {
    set t [dict get [spec::row pins $cell] three_state]
    return [expr {$t eq "-" ? "" : $t}]
}
# The arcs the function gives: {pin when sense} for every state of the other inputs in which the output
# follows the pin; for a three-state cell, only the states in which it drives (its three_state input 0),
# and none from the three_state input itself (its enable and disable groups are no combinational arcs).
proc own_arcs {cell} {
    lassign [own_pins $cell] ins out expr
    set ts [own_three_state $cell]
    set arcs {}
    foreach pin $ins {
        if {$pin eq $ts} continue
        set others [lsearch -all -inline -not -exact $ins $pin]
        foreach s [own_states $others] {
            if {$ts ne "" && [dict get $s $ts]} continue
            set lo [own_value $expr [concat $s [list $pin 0]]]
            set hi [own_value $expr [concat $s [list $pin 1]]]
            if {$lo != $hi} { lappend arcs [list $pin [own_when $s] [expr {$hi ? "positive_unate" : "negative_unate"}]] }
        }
    }
    return $arcs
}
proc own_mean {values} {
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
}
# The leakage states of a cell as the spec's liberty table names them (leakage, leakage_three_state):
# the `when` texts in order. Every state of the inputs, first input least significant; a three-state cell's
# name the output too: an enabled state once, with the function's value, a disabled state twice (output 0,
# then 1).
proc own_leakage_whens {cell} {
    lassign [own_pins $cell] ins out expr
    set ts [own_three_state $cell]
    set out_whens {}
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        set i 0
        foreach p $ins { lappend s $p [expr {($k >> $i) & 1}]; incr i }
        if {$ts eq ""} { lappend out_whens [own_when $s]; continue }
        if {![dict get $s $ts]} {
            lappend out_whens "[own_when $s]&[expr {[own_value $expr $s] ? $out : "!$out"}]"
        } else {
            lappend out_whens "[own_when $s]&!$out" "[own_when $s]&$out"
        }
    }
    return $out_whens
}
