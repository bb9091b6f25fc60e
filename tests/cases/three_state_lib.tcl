# Writes tests/cases/three_state_typ.lib: a typ library holding etchmux_einv_1 and etchmux_einv_2 in the
# three-state form of the specification's liberty table (leakage_three_state, three_state_pin,
# three_state_arcs): six leakage states with Z, three_state : "TE_B" on Z, A -> Z combinational, TE_B -> Z
# three_state_enable (cell_rise Z->1, rise_transition, cell_fall Z->0, fall_transition) and
# three_state_disable (cell_rise 0->Z, cell_fall 1->Z, no transition tables). Its figures are made up,
# not simulated: entry [i][j] of each table is BASE + 0.01 i + 0.001 j, each table with its own BASE
# (below), so that every table and every entry differ and a test can tell which one a figure came from.
# The Verilog tests (tests/test_verilog.tcl) read it; run `tclsh tests/cases/three_state_lib.tcl` to
# write it again.
set here [file dirname [file normalize [info script]]]
set idx1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set idx2 {1 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} 2 {0.002 0.0468 0.078 0.1296 0.216 0.36 0.6}}
# BASE of each table, by drive: combinational rise, fall, transitions; enable rise, fall, transitions;
# disable rise (0->Z), fall (1->Z).
set bases {
    1 {a_rise 0.1 a_rtr 0.05 a_fall 0.2 a_ftr 0.06 e_rise 0.3 e_rtr 0.07 e_fall 0.4 e_ftr 0.08 d_rise 0.5 d_fall 0.6}
    2 {a_rise 1.1 a_rtr 1.05 a_fall 1.2 a_ftr 1.06 e_rise 1.3 e_rtr 1.07 e_fall 1.4 e_ftr 1.08 d_rise 1.5 d_fall 1.6}
}
proc table {indent kind drive base} {
    global idx1 idx2
    set p [string repeat " " $indent]
    set t "$p$kind (TIMING_DELAY_7x7ds$drive) {\n"
    append t "$p  index_1 (\"[join $idx1 {, }]\");\n"
    append t "$p  index_2 (\"[join [dict get $idx2 $drive] {, }]\");\n"
    set rows {}
    for {set i 0} {$i < 7} {incr i} {
        set r {}
        for {set j 0} {$j < 7} {incr j} { lappend r [format %.6g [expr {$base + 0.01 * $i + 0.001 * $j}]] }
        lappend rows "$p    \"[join $r {, }]\""
    }
    append t "$p  values ( \\\n[join $rows ", \\\n"] \\\n$p  );\n$p}\n"
    return $t
}
set t "library (etchmux_stdcell_typ_1p20V_25C) {\n"
append t "  comment : \"made-up figures in the three-state form, tests/cases/three_state_lib.tcl\";\n"
append t "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
append t "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
append t "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
append t "  slew_derate_from_library : 1;\n  slew_lower_threshold_pct_fall : 20;\n  slew_lower_threshold_pct_rise : 20;\n"
append t "  slew_upper_threshold_pct_fall : 80;\n  slew_upper_threshold_pct_rise : 80;\n"
foreach drive {1 2} {
    append t "  lu_table_template (TIMING_DELAY_7x7ds$drive) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append t "    index_1 (\"[join $idx1 {, }]\");\n    index_2 (\"[join [dict get $idx2 $drive] {, }]\");\n  }\n"
}
foreach drive {1 2} {
    set b [dict get $bases $drive]
    set cell etchmux_einv_$drive
    set whens {!A&!TE_B&Z A&!TE_B&!Z !A&TE_B&!Z !A&TE_B&Z A&TE_B&!Z A&TE_B&Z}
    set leak {}
    foreach w $whens { lappend leak [expr {100 * $drive + 10 * [llength $leak]}] }
    append t "  cell ($cell) {\n    area : [expr {$drive == 1 ? 7.2576 : 10.8864}];\n    cell_footprint : \"etchmux_einv\";\n"
    append t "    cell_leakage_power : [format %g [expr "([join $leak +]) / 6.0"]];\n"
    foreach w $whens v $leak { append t "    leakage_power () {\n      value : $v;\n      when : \"$w\";\n    }\n" }
    append t "    pin (Z) {\n      direction : output;\n      function : \"!A\";\n      three_state : \"TE_B\";\n"
    append t "      min_capacitance : 0.001;\n      max_capacitance : [expr {0.3 * $drive}];\n"
    append t "      timing () {\n        related_pin : \"A\";\n        timing_sense : negative_unate;\n        timing_type : combinational;\n"
    foreach {kind key} {cell_rise a_rise rise_transition a_rtr cell_fall a_fall fall_transition a_ftr} { append t [table 8 $kind $drive [dict get $b $key]] }
    append t "      }\n"
    append t "      timing () {\n        related_pin : \"TE_B\";\n        timing_sense : negative_unate;\n        timing_type : three_state_enable;\n"
    foreach {kind key} {cell_rise e_rise rise_transition e_rtr cell_fall e_fall fall_transition e_ftr} { append t [table 8 $kind $drive [dict get $b $key]] }
    append t "      }\n"
    append t "      timing () {\n        related_pin : \"TE_B\";\n        timing_sense : positive_unate;\n        timing_type : three_state_disable;\n"
    foreach {kind key} {cell_rise d_rise cell_fall d_fall} { append t [table 8 $kind $drive [dict get $b $key]] }
    append t "      }\n    }\n"
    foreach pin {A TE_B} {
        set c [expr {$drive * ($pin eq "A" ? 0.003 : 0.004)}]
        append t "    pin ($pin) {\n      direction : input;\n      max_transition : 2.5074;\n      capacitance : $c;\n"
        append t "      rise_capacitance : $c;\n      rise_capacitance_range ($c, $c);\n      fall_capacitance : $c;\n      fall_capacitance_range ($c, $c);\n    }\n"
    }
    append t "  }\n"
}
append t "}\n"
set fh [open [file join $here three_state_typ.lib] w]; puts -nonewline $fh $t; close $fh
