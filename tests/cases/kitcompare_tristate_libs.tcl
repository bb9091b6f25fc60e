# Writes the two made-up Liberty files of tests/test_kitcompare.tcl's three-state cases (run from the
# repository: tclsh tests/cases/kitcompare_tristate_libs.tcl):
#   tests/cases/kitcompare_tristate_sim.lib  etchmux_einv_2, sg13g2_einvn_2, sg13g2_ebufn_2 in the
#       project's Liberty form (the form flow/liberty.tcl writes for a three-state cell): six leakage
#       states naming Z, A -> Z combinational, TE_B -> Z three_state_enable (four tables) and
#       three_state_disable (cell_rise, cell_fall)
#   tests/cases/kitcompare_tristate_kit.lib  sg13g2_einvn_2 and sg13g2_ebufn_2 in the form of the kit's own
#       Liberty: einvn_2 with its two enabled leakage states, three_state_enable_rise and
#       three_state_disable_rise groups holding cell_rise and rise_transition only; ebufn_2 with four states
#       that do not name Z, enable and disable groups with all four tables; both with the output pin's own
#       rise_capacitance and fall_capacitance added to index_2, and x2 loads starting at 0.001 pF
# The figures are made up, none simulated. Every table entry is linear in the input slew s (ns) and the
# load L outside the cell (pF):
#   simulated: BASE + 0.5 s + 2 L  (a disable table: BASE + 0.5 s)
#   kit Liberty: the simulated figure of the same cell times FACTOR of the table
# with BASE per cell and table (below) and FACTOR cell_rise 0.8, rise_transition 0.5, cell_fall 0.625,
# fall_transition 0.4: the simulated kit cell over its kit Liberty is 1.25 (cell_rise), 2 (rise_transition),
# 1.6 (cell_fall) and 2.5 (fall_transition) at every point, whatever the interpolation between the kit's
# points (exact, the figures being linear in both indices).
set here [file dirname [file normalize [info script]]]

set slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set loads {0.002 0.0468 0.078 0.1296 0.216 0.36 0.6}
set kit_loads {0.001 0.0468 0.078 0.1296 0.216 0.36 0.6}
set factor {cell_rise 0.8 rise_transition 0.5 cell_fall 0.625 fall_transition 0.4}
# BASE of each group kind and table; each cell adds its offset.
set base {
    combinational {cell_rise 0.011 rise_transition 0.012 cell_fall 0.013 fall_transition 0.014}
    enable {cell_rise 0.021 rise_transition 0.022 cell_fall 0.023 fall_transition 0.024}
    disable {cell_rise 0.031 rise_transition 0.033 cell_fall 0.032 fall_transition 0.034}
}
set offset {etchmux_einv_2 0 sg13g2_einvn_2 0.1 sg13g2_ebufn_2 0.2}
set out_cap {rise 0.0045 fall 0.0075}

proc n {x} { format %.6g $x }
proc value {cell kind table s L} {
    global base offset
    set v [expr {[dict get $base $kind $table] + [dict get $offset $cell] + 0.5 * $s}]
    if {$kind ne "disable"} { set v [expr {$v + 2 * $L}] }
    return $v
}
proc table {cell kind table {kit 0}} {
    global slews loads kit_loads factor out_cap
    set ls [expr {$kit ? $kit_loads : $loads}]
    set c [expr {$kit ? [dict get $out_cap [expr {[string match *rise* $table] ? "rise" : "fall"}]] : 0}]
    set rows {}
    foreach s $slews {
        set r {}
        foreach L $ls {
            set v [value $cell $kind $table $s $L]
            if {$kit} { set v [expr {$v * [dict get $factor $table]}] }
            lappend r [n $v]
        }
        lappend rows "          \"[join $r {, }]\""
    }
    set i2 [lmap L $ls {n [expr {$L + $c}]}]
    return "        $table (TIMING_DELAY_7x7ds2) \{\n          index_1 (\"[join $slews {, }]\");\n          index_2 (\"[join $i2 {, }]\");\n          values ( \\\n[join $rows ", \\\n"] \\\n          );\n        \}\n"
}
proc timing {cell pin sense type kind tables {kit 0}} {
    set t "      timing () \{\n        related_pin : \"$pin\";\n        timing_sense : $sense;\n        timing_type : $type;\n"
    foreach tb $tables { append t [table $cell $kind $tb $kit] }
    return "$t      \}\n"
}
proc pin_cap {pin c} {
    lassign $c r rlo rhi f flo fhi
    return "    pin ($pin) \{\n      direction : input;\n      capacitance : [n [expr {($r + $f) / 2.0}]];\n      rise_capacitance : $r;\n      rise_capacitance_range ($rlo, $rhi);\n      fall_capacitance : $f;\n      fall_capacitance_range ($flo, $fhi);\n    \}\n"
}
proc leakage {states} {
    set t ""
    set sum 0.0
    foreach {w v} $states { append t "    leakage_power () \{\n      value : $v;\n      when : \"$w\";\n    \}\n"; set sum [expr {$sum + $v}] }
    return [list $t [n [expr {$sum / ([llength $states] / 2)}]]]
}
proc cell {name area func states caps groups {zpin ""}} {
    lassign [leakage $states] lt mean
    set t "  cell ($name) \{\n    area : $area;\n    cell_leakage_power : $mean;\n$lt"
    append t "    pin (Z) \{\n      direction : output;\n      function : \"$func\";\n      three_state : \"TE_B\";\n      min_capacitance : 0.002;\n      max_capacitance : 0.6;\n$zpin"
    append t $groups
    append t "    \}\n"
    foreach {pin c} $caps { append t [pin_cap $pin $c] }
    return "$t  \}\n"
}
set all4 {cell_rise rise_transition cell_fall fall_transition}
set header "library (%s) \{\n  delay_model : table_lookup;\n  time_unit : \"1ns\";\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1,pf);\n"

# The project's form.
set sim [format $header kitcompare_tristate_sim]
foreach {cell func sense states caps} {
    etchmux_einv_2 "!A" negative_unate
    {!A&!TE_B&Z 31.5 A&!TE_B&!Z 12.25 !A&TE_B&!Z 47.75 !A&TE_B&Z 20.5 A&TE_B&!Z 8.125 A&TE_B&Z 60}
    {A {0.0025 0.0021 0.0029 0.0024 0.002 0.0028} TE_B {0.0045 0.004 0.005 0.0046 0.0041 0.0051}}
    sg13g2_einvn_2 "!A" negative_unate
    {!A&!TE_B&Z 201 A&!TE_B&!Z 279 !A&TE_B&!Z 90.5 !A&TE_B&Z 95.5 A&TE_B&!Z 300.25 A&TE_B&Z 110}
    {A {0.005 0.003 0.006 0.0048 0.0029 0.0058} TE_B {0.006 0.0055 0.0065 0.0052 0.0047 0.0057}}
    sg13g2_ebufn_2 "A" positive_unate
    {!A&!TE_B&!Z 330 A&!TE_B&Z 290 !A&TE_B&!Z 140 !A&TE_B&Z 150 A&TE_B&!Z 185 A&TE_B&Z 195}
    {A {0.003 0.0027 0.0033 0.0029 0.0026 0.0032} TE_B {0.008 0.0062 0.0094 0.0076 0.0058 0.009}}
} {
    set g [timing $cell A $sense combinational combinational $all4]
    append g [timing $cell TE_B negative_unate three_state_enable enable $all4]
    append g [timing $cell TE_B positive_unate three_state_disable disable {cell_rise cell_fall}]
    append sim [cell $cell 16.3296 $func $states $caps $g]
}
append sim "\}\n"

# The kit's form.
set kit [format $header kitcompare_tristate_kit]
set zpin "      capacitance : 0.006;\n      rise_capacitance : [dict get $out_cap rise];\n      rise_capacitance_range ([dict get $out_cap rise], [dict get $out_cap rise]);\n      fall_capacitance : [dict get $out_cap fall];\n      fall_capacitance_range ([dict get $out_cap fall], [dict get $out_cap fall]);\n"
set g [timing sg13g2_einvn_2 A negative_unate combinational combinational $all4 1]
append g [timing sg13g2_einvn_2 TE_B positive_unate three_state_disable_rise disable {cell_rise rise_transition} 1]
append g [timing sg13g2_einvn_2 TE_B negative_unate three_state_enable_rise enable {cell_rise rise_transition} 1]
append kit [cell sg13g2_einvn_2 16.3296 "!(A)" {!A&!TE_B&Z 160.8 A&!TE_B&!Z 186} \
    {A {0.004 0.0024 0.0066 0.003 0.0023 0.0063} TE_B {0.0055 0.0052 0.0057 0.004 0.0031 0.0061}} $g $zpin]
set g [timing sg13g2_ebufn_2 A positive_unate combinational combinational $all4 1]
append g [timing sg13g2_ebufn_2 TE_B positive_unate three_state_disable disable $all4 1]
append g [timing sg13g2_ebufn_2 TE_B negative_unate three_state_enable enable $all4 1]
append kit [cell sg13g2_ebufn_2 18.144 "A" {A&TE_B 200 !A&TE_B 100 A&!TE_B 232 !A&!TE_B 300} \
    {A {0.0024 0.0023 0.0028 0.0025 0.0023 0.0028} TE_B {0.0064 0.005 0.0078 0.0061 0.0047 0.0074}} $g $zpin]
append kit "\}\n"

foreach {name text} [list kitcompare_tristate_sim.lib $sim kitcompare_tristate_kit.lib $kit] {
    set fh [open [file join $here $name] w]
    puts -nonewline $fh "/* Made-up figures for tests/test_kitcompare.tcl, written by tests/cases/kitcompare_tristate_libs.tcl; none simulated. */\n$text"
    close $fh
}
