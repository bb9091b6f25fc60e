# The tests' own reading of the specification's cells and functions (tests/test_char.tcl,
# tests/test_liberty.tcl and tests/test_kitcompare.tcl source it): states, function values, arcs, means
# and file names worked out here, never by the characterizer's, the Liberty writer's or the kit
# comparison's procedures (flow/charlib.tcl, flow/liberty.tcl, flow/kitcompare.tcl), so that the expected
# values of those tests are computed another way than the figures they judge. The cells and corners
# themselves are read with spec::cells and spec::corners (reading the specification, not code under test).
# The three-state cells too (the procedures named ts_): the three_state input, the leakage states, the
# combinational arcs of the enabled states and the enable and disable arcs, from the spec's pins table.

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
proc own_mean {values} {
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
}

# ---- three-state cells ----

# The three_state input of a project cell (the pins table's three_state column), "" for "-".
proc ts_input {cell} {
    set t [dict get [spec::row pins $cell] three_state]
    return [expr {$t eq "-" ? "" : $t}]
}
# The cells of the pins table with a three_state input, in its order.
proc ts_cells {} { return [lmap c [spec::cells] {expr {[ts_input $c] ne "" ? $c : [continue]}}] }
# The `when` texts of a cell's leakage states (spec table liberty, leakage and leakage_three_state): every
# state of the inputs; a three-state cell's name the output after the inputs: an enabled state once with
# the value the function gives, a disabled state twice, the output at 0 and at 1.
proc ts_leak_whens {cell} {
    lassign [own_pins $cell] ins out expr
    set ts [ts_input $cell]
    set whens {}
    foreach s [own_states $ins] {
        if {$ts eq ""} { lappend whens [own_when $s]; continue }
        if {![dict get $s $ts]} {
            lappend whens "[own_when $s]&[expr {[own_value $expr $s] ? $out : "!$out"}]"
        } else {
            lappend whens "[own_when $s]&!$out" "[own_when $s]&$out"
        }
    }
    return $whens
}
# The combinational arcs {pin when sense}: every state of the other inputs in which the output follows the
# pin; for a three-state cell only the states with its three_state input at 0, and none from that input.
proc ts_comb_arcs {cell} {
    lassign [own_pins $cell] ins out expr
    set ts [ts_input $cell]
    set arcs {}
    foreach pin $ins {
        if {$pin eq $ts} continue
        foreach s [own_states [lsearch -all -inline -not -exact $ins $pin]] {
            if {$ts ne "" && [dict get $s $ts]} continue
            set lo [own_value $expr [concat $s [list $pin 0]]]
            set hi [own_value $expr [concat $s [list $pin 1]]]
            if {$lo != $hi} { lappend arcs [list $pin [own_when $s] [expr {$hi ? "positive_unate" : "negative_unate"}]] }
        }
    }
    return $arcs
}
# The enable and disable arcs of a three-state cell, {kind pin sense when value} for each state of the
# other inputs: the enable (the three_state input falling) negative_unate, taking the output to VALUE;
# the disable (rising) positive_unate, from VALUE. Empty for a cell that always drives.
proc ts_arcs {cell} {
    lassign [own_pins $cell] ins out expr
    set ts [ts_input $cell]
    if {$ts eq ""} { return {} }
    set arcs {}
    foreach {kind sense} {enable negative_unate disable positive_unate} {
        foreach s [own_states [lsearch -all -inline -not -exact $ins $ts]] {
            lappend arcs [list $kind $ts $sense [own_when $s] [own_value $expr [concat $s [list $ts 0]]]]
        }
    }
    return $arcs
}
# The Liberty tables an arc of ts_arcs gives (spec table liberty, three_state_arcs): enable to 1 cell_rise
# and rise_transition, to 0 cell_fall and fall_transition; disable from 1 (1->Z) cell_fall, from 0 cell_rise.
proc ts_kinds {kind value} {
    if {$kind eq "enable"} { return [expr {$value ? {cell_rise rise_transition} : {cell_fall fall_transition}}] }
    return [expr {$value ? {cell_fall} : {cell_rise}}]
}
