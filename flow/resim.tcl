# Independent re-simulation (run by flow/views.tcl, gate views, and flow/kitcompare.tcl, gate
# kitcompare): re-measures each cell from its extracted netlist with benches and code of its own
# (bench/resim_*.sp; no code shared with flow/char.tcl, flow/charlib.tcl or flow/liberty.tcl) and judges
# a Liberty file against it.
#
# What must be there comes from the specification, not from the file: the pins table (ports, function,
# three_state) and the corner give, for each cell, worked out here from the function:
#   leakage     one leakage_power group per leakage state, each exactly once, and cell_leakage_power. For
#               a cell that always drives, a state is a state of the inputs; for a three-state cell (the
#               spec's liberty row leakage_three_state) its `when` names the output after the inputs:
#               each enabled state of the inputs once with the level the cell drives, each disabled state
#               twice, the bus holding the output at 0 and at 1
#   capacitance for every input pin: capacitance, rise_capacitance, fall_capacitance,
#               rise_capacitance_range, fall_capacitance_range
#   arcs        the output's function (and a three-state cell's `three_state`, the spec's three_state
#               input), and for every input but the three_state one the timing groups of the kit's form,
#               timing_type combinational, over the states of the other inputs in which the cell drives
#               its output: where the pin passes through with one sense in every such state, one group
#               with no `when`; where the sense differs by state, one group per passing state with its
#               `when` and its sense, and a non_unate group with no `when` standing for all of them. Each
#               group: its timing_sense, its timing_type and the tables cell_rise, cell_fall,
#               rise_transition, fall_transition on the specification's index_1 and index_2. From a
#               three_state input (the spec's liberty row three_state_arcs), no `when`: one group of
#               timing_type three_state_enable (negative_unate: the input turns the output off at 1;
#               cell_rise Z->1, rise_transition, cell_fall Z->0, fall_transition) and one of timing_type
#               three_state_disable (positive_unate; cell_rise 0->Z, cell_fall 1->Z, no transition
#               tables, every index_2 column of a row one figure: the output is held, the load does not
#               enter)
#   library     the thresholds of the spec's liberty table (delay_threshold_pct as the input and output
#               thresholds, slew_lower_pct, slew_upper_pct, slew_derate_from_library), each once.
# An entry missing, given more than once, or present and not named above (a group, pin, state, table or
# cell the specification does not name) fails, with a row naming it.
#
# Each entry is then compared with the simulation:
#   delay       each combinational group's cell_rise/cell_fall, with a real driver (the kit's
#               sg13g2_buf_4) on the input; the table is interpolated along index_1 at the slew the driver
#               made, at two index_2 loads; within the larger of resim_rel x table and resim_abs_ns
#   transition  rise_transition/fall_transition at the same points, same limits
#   sense       each group's timing_sense against the output edge seen in its state(s) (levels judged by
#               resim_level_low_max_frac and resim_level_high_min_frac), and against the function
#   three-state the enable and disable groups as the spec's section on three-state timing defines them
#               (bench/resim_three_state.sp; the same driver on the three_state input, the same loads
#               and limits): enable, the output floating at the rail opposite the one it goes to (an .ic
#               on its node, nothing holding it after time 0) with the load alone, delay and transition at
#               the spec's thresholds, the floating start before the pin's first edge and the driven
#               level before its second each within resim_settled_frac of its rail (as an arc's output
#               before each input edge); disable, an ideal source holding the output at the rail opposite
#               the one the cell drives, the time from the input's delay threshold until that source's
#               current has fallen to the three_state table's release_frac of its value just before the
#               edge (simulated once, compared at each load). Each table: the greatest over the states of
#               the other inputs that give its edge. Sense: enable negative_unate when the output left the
#               opposite rail for the driven one after the input fell, positive_unate when the cell drove
#               it with the input high; disable positive_unate when the current fell to release_frac of
#               its value after the input rose, negative_unate when it rose from there
#   capacitance capacitance, rise/fall_capacitance and their ranges (least, greatest) against the charge a
#               linear ramp delivers in every state of the other inputs (a three-state cell's disabled
#               states too); within resim_capacitance_rel
#   leakage     every `when` group and cell_leakage_power (their mean) against -sum(V*I) over all of a
#               copy's sources (in a disabled state of a three-state cell, the bus's source holding the
#               output too); within resim_leakage_rel
# A group with no `when` stands for every state of the other inputs that passes the pin through: its
# entries are compared with the greatest simulated figure over those states. Delays and slews are
# measured at the spec's thresholds (table liberty: delay_threshold_pct, slew_lower_pct, slew_upper_pct).
#
#   tclsh flow/resim.tcl ?-cell C? ?-corner C? ?-lib PATH? ?-netlist PATH? ?-build DIR? ?-root DIR?
#                        ?-spec FILE? ?-report PATH? ?-jobs N?
#     -cell     a cell of the spec's pins table, or a kit cell of its kit_cells table (spec::cell_row: the
#               ports and three_state of the project cells it is set beside, and their function or that
#               of its own function column); default: every cell of the pins table.
#               A cell group of the Liberty that is neither -cell nor a cell of the pins table is extra.
#     -corner   one corner of the spec (default: every corner)
#     -lib      the Liberty to judge (default: the committed lib/etchmux_stdcell_<corner>.lib); needs -corner
#     -netlist  simulate this netlist (one cell only) instead of build/cells/C/C.pex.spice, or
#               build/kit/C/C.pex.spice for a kit cell
#     -jobs     ngspice processes at once (default: JOBS from the environment, else 2)
#     -entries-only  judge the entries the specification names and simulate nothing (its verdict says so;
#               no gate passes it)
# This script writes no gate result: the gate that runs it decides. Exit 0 when every entry is there once
# and every figure lies within its limit; 1 otherwise or on any error (an empty pins or corners table, a
# figure not parsed). Prints progress ("resim: ...") while ngspice runs, then one line per row and
# "RESIM: pass|fail ..." last; the rows and the verdict also go to the report
# (default build/reports/views/resim.txt).
#
# Sourced by other scripts: resim::judge_file PATH CORNER CELLS judges one Liberty file's entries (the
# views gate's and flow/liberty.tcl's check of the entries); resim::run O ARGS runs this script for a gate
# (views, kitcompare), printing its progress lines.
namespace eval resim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable load_indices {0 3}  ;# the index_2 entries each arc is driven into: rise and fall delays
                                 # differ most at light loads, transitions at heavier ones
    variable driver sg13g2_buf_4 ;# the kit cell that drives each input
    variable ramp_ns 0.05        ;# linear ramp into the driver, and on each pin for the capacitance
    variable edge_ns 0.2         ;# an arc's first input edge starts here
    variable window_ns 1.8       ;# the least time from an arc's first input edge to its second, and
    variable window_ns_per_pf 40 ;# per pF of the heaviest load compared (the output settles before the
                                 ;# second edge: resim_settled_frac judges it)
    variable heartbeat_ms 30000  ;# a progress line at least this often while ngspice runs
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition}
    variable input_entries {capacitance rise_capacitance fall_capacitance rise_capacitance_range fall_capacitance_range}
    variable enable_window_ns_per_pf 64 ;# window_ns_per_pf for the three-state deck, divided by the cell's
                                 ;# drive: an enable copy's output settles more slowly than an arc's
                                 ;# (etchmux_einv_1 at slow into its index_2[3] load, simulated: 5.3 mV
                                 ;# short of the rail 2.59 ns after the pin's edge, 0.08 mV after 4.0 ns;
                                 ;# etchmux_einv_2 into its twice heavier load alike)
    variable rows {}             ;# rows of the run: "ok   ..." or "FAIL ..."
    variable bad 0
    variable compared 0          ;# comparison rows made (pass or fail)
    variable entries_judged 0
    variable entries_only 0      ;# -entries-only: judge the entries, simulate nothing
}
source [file join $resim::root flow spec.tcl]
# The option parser (gate::parse_opts); nothing else of gate.tcl is used here, and no verdict is written.
if {[info commands ::gate::parse_opts] eq ""} { source [file join $resim::root flow gate.tcl] }

proc resim::slurp {p} {
    if {![file readable $p]} { error "cannot read $p" }
    set f [open $p]; set t [read $f]; close $f; return $t
}
proc resim::spit {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }
proc resim::progress {text} { puts "resim: $text"; flush stdout }

# ---- options ----

# "-key value" pairs -> dict (gate::parse_opts); root, build and the spec file as given or their defaults.
proc resim::opts {argv} {
    variable root
    set o [gate::parse_opts $argv [dict create root $root cell ""]]
    dict set o root [file normalize [dict get $o root]]
    if {![dict exists $o build]} { dict set o build [file join [dict get $o root] build] }
    dict set o build [file normalize [dict get $o build]]
    spec::set_file [expr {[dict exists $o spec] ? [dict get $o spec] : [file join [dict get $o root] docs spec.md]}]
    return $o
}

# ---- what the specification names ----

# A cell of the pins table, or a kit cell of the kit_cells table -> dict cell ports inputs output expr
# drive kind three_state. Ports, function and three_state come from spec::cell_row / spec::cell_function
# (a kit cell takes the ports and three_state of the project cells it is beside, and their function or
# its own function column's); three_state is the input that, at 1, turns the output off, or "" for an
# output that always drives. The drive is the number the project cell's name ends in (a kit cell: that
# of the cells it is beside, which must agree): it sets the loads the re-simulation uses.
proc resim::spec_cell {cell} {
    set row ""; set kind ""
    foreach r [spec::table pins] { if {[dict get $r cell] eq $cell} { set row $r; set kind project } }
    if {$kind eq ""} {
        foreach r [spec::table kit_cells] {
            if {[dict get $r kit_cell] ne $cell} continue
            set besides [spec::beside_cells $cell [dict get $r beside]]
            set row [spec::row pins [lindex $besides 0]]; set kind kit
            set first [lindex $besides 0]
            foreach beside [lrange $besides 1 end] {
                if {![regexp {_(\d+)$} $first -> d1] || ![regexp {_(\d+)$} $beside -> d2] || $d1 != $d2} {
                    error "kit cell $cell is set beside $first and $beside, whose names give different drives (or none)"
                }
            }
        }
    }
    if {$kind eq ""} { error "cell '$cell' is in neither the spec's pins table nor its kit_cells table" }
    set f [spec::cell_function $cell]
    set ports [dict get [spec::cell_row $cell] ports]
    set output [dict get $f output]
    set expr [dict get $f expr]
    foreach p [list VDD VSS $output] { if {$p ni $ports} { error "cell $cell: '$p' is not one of its ports '$ports'" } }
    set inputs [dict get $f inputs]
    # Drive: the number the project cell's name ends in (the spec's index_2 row index_2_load_pf_x<drive>).
    if {![regexp {_(\d+)$} [dict get $row cell] -> drive]} { error "cell [dict get $row cell]: its name gives no drive" }
    return [dict create cell $cell ports $ports inputs $inputs output $output expr $expr drive $drive kind $kind \
        three_state [dict get $f three_state]]
}

# The spec function's value (0/1) in STATE {pin value ...}.
proc resim::spec_value {sc state} {
    set e [dict get $sc expr]
    # Longest names first, so a name that is the start of another is not replaced inside it.
    foreach p [lsort -decreasing [dict get $sc inputs]] { regsub -all "\\m$p\\M" $e [dict get $state $p] e }
    return [expr "(($e) ? 1 : 0)"]
}

# A Liberty function ("(!S*A0)+(S*A1)", operators ! ' * & + | ^ and juxtaposition by a space) in STATE.
proc resim::liberty_value {func state} {
    set e $func
    foreach p [lsort -decreasing [dict keys $state]] { regsub -all "\\m$p\\M" $e [dict get $state $p] e }
    regsub -all {([01])\s*'} $e {(!\1)} e
    set e [string map {* " && " & " && " + " || " | " || " ^ " ^ "} $e]
    regsub -all {([01)])\s+([!(01])} $e {\1 \&\& \2} e
    if {![regexp {^[01!()&|^ ]*$} $e]} { error "function '$func' names something that is not an input" }
    return [expr "(($e) ? 1 : 0)"]
}

proc resim::all_states {pins} {
    set out {}
    for {set k 0} {$k < (1 << [llength $pins])} {incr k} {
        set s {}
        for {set i 0} {$i < [llength $pins]} {incr i} { dict set s [lindex $pins $i] [expr {($k >> $i) & 1}] }
        lappend out $s
    }
    return $out
}

# A state as a word in the pins' order: !A0&A1&!S.
proc resim::state_word {state} {
    return [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] &]
}

# A `when` text ("!A0&A1&!S", "(!A0 * A1)", "!A&TE_B&Z") -> a state over exactly PINS, in their order;
# "" when it does not name each of PINS once with no other term. PINS: the inputs a timing group's state
# names, or those of a leakage state (resim::leak_pins: a three-state cell's output too).
proc resim::parse_when {text pins} {
    set s {}
    foreach t [split [string map {( "" ) "" " " ""} $text] "*&"] {
        if {![regexp {^(!?)(\w+)$} $t -> neg p] || $p ni $pins || [dict exists $s $p]} { return "" }
        dict set s $p [expr {$neg eq "" ? 1 : 0}]
    }
    if {[dict size $s] != [llength $pins]} { return "" }
    return [dict create {*}[concat {*}[lmap p $pins {list $p [dict get $s $p]}]]]
}

# 1 when the cell drives its output in STATE (a dict over its inputs): always for a cell without a
# three_state input; else when that input is 0 (the spec's pins table: at 1 it turns the output off).
proc resim::enabled {sc state} {
    set ts [dict get $sc three_state]
    return [expr {$ts eq "" || [dict get $state $ts] == 0}]
}

# The leakage states of a cell, each {state S z Z word W}, for every state S of the inputs (first pin
# least significant): for a cell that always drives, Z "" and W the inputs' word; for a three-state cell
# (the spec's liberty row leakage_three_state) an enabled state once, Z the value it drives, and a
# disabled state twice, the bus holding Z at 0 then at 1; W names the inputs in port order, then Z.
proc resim::leak_states {sc} {
    set out {}
    set o [dict get $sc output]
    foreach s [all_states [dict get $sc inputs]] {
        if {[dict get $sc three_state] eq ""} { lappend out [dict create state $s z "" word [state_word $s]]; continue }
        set zs [expr {[enabled $sc $s] ? [list [spec_value $sc $s]] : {0 1}}]
        foreach z $zs { lappend out [dict create state $s z $z word [state_word [dict merge $s [list $o $z]]]] }
    }
    return $out
}

# The pins a leakage `when` names: the inputs, and the output after them for a three-state cell.
proc resim::leak_pins {sc} {
    set pins [dict get $sc inputs]
    if {[dict get $sc three_state] ne ""} { lappend pins [dict get $sc output] }
    return $pins
}

# The three-state groups from the enable pin (the spec's liberty row three_state_arcs): timing_type,
# timing_sense and the tables of each. The spec's three_state input turns the output off at 1, so its
# falling edge enables (negative_unate) and its rising edge disables (positive_unate). A disable group
# has no transition tables: the output is held, not driven.
proc resim::three_state_kinds {} {
    return [dict create \
        three_state_enable  [dict create sense negative_unate kinds {cell_rise cell_fall rise_transition fall_transition}] \
        three_state_disable [dict create sense positive_unate kinds {cell_rise cell_fall}]]
}

# Everything the specification names for CELL -> dict:
#   spec        spec_cell's dict
#   states      every state of the inputs (the function is judged in each)
#   leak_states resim::leak_states (the leakage states)
#   groups      {key pin when sense states type kinds}: when = a state of the other inputs or "" (no
#               `when`); states = the states of the other inputs the group stands for; type = its
#               timing_type (combinational, three_state_enable, three_state_disable); kinds = its tables.
#               A combinational group stands only for states in which the cell drives its output; the
#               three-state groups, from the three_state input, for every state of the other inputs
#               (each table: the greatest over the states that give its edge).
#   keys        every entry key (see liberty_entries), in a fixed order
proc resim::expected {cell} {
    variable table_kinds; variable input_entries
    set sc [spec_cell $cell]
    set ins [dict get $sc inputs]; set out [dict get $sc output]; set ts [dict get $sc three_state]
    set states [all_states $ins]
    set groups {}
    foreach pin $ins {
        set others [lmap p $ins { if {$p eq $pin} continue; set p }]
        if {$pin eq $ts} {
            dict for {type d} [three_state_kinds] {
                lappend groups [dict create key [group_key $pin $out "" $type] pin $pin when "" sense [dict get $d sense] \
                    states [all_states $others] type $type kinds [dict get $d kinds]]
            }
            continue
        }
        set passing {}; set senses {}
        foreach s [all_states $others] {
            set s0 [dict merge $s [list $pin 0]]
            if {![enabled $sc $s0]} continue
            set v0 [spec_value $sc $s0]
            set v1 [spec_value $sc [dict merge $s [list $pin 1]]]
            if {$v0 == $v1} continue
            lappend passing $s
            lappend senses [expr {$v1 ? "positive_unate" : "negative_unate"}]
        }
        if {![llength $passing]} continue
        if {[llength [lsort -unique $senses]] == 1} {
            lappend groups [dict create key [group_key $pin $out ""] pin $pin when "" sense [lindex $senses 0] states $passing \
                type combinational kinds $table_kinds]
            continue
        }
        foreach s $passing sense $senses {
            lappend groups [dict create key [group_key $pin $out $s] pin $pin when $s sense $sense states [list $s] \
                type combinational kinds $table_kinds]
        }
        lappend groups [dict create key [group_key $pin $out ""] pin $pin when "" sense non_unate states $passing \
            type combinational kinds $table_kinds]
    }
    set lstates [leak_states $sc]
    set keys [list "cell_leakage_power"]
    foreach ls $lstates { lappend keys "leakage_power when [dict get $ls word]" }
    lappend keys "pin $out" "pin $out function"
    if {$ts ne ""} { lappend keys "pin $out three_state" }
    foreach pin $ins {
        lappend keys "pin $pin"
        foreach a $input_entries { lappend keys "pin $pin $a" }
    }
    foreach g $groups {
        set k [dict get $g key]
        lappend keys $k "$k timing_sense" "$k timing_type"
        foreach kind $table_kinds { if {$kind in [dict get $g kinds]} { lappend keys "$k $kind" } }
    }
    return [dict create spec $sc states $states leak_states $lstates groups $groups keys $keys]
}
# The key of a timing group: its pin, output, `when` (a state, or "") and, for a three-state group, its
# timing_type.
proc resim::group_key {pin out when {type ""}} {
    return "timing $pin -> $out[expr {$when eq "" ? "" : " when [state_word $when]"}][expr {$type eq "" ? "" : " $type"}]"
}

# Library-level entries: {Liberty attribute, the spec's liberty row that gives its value}.
proc resim::library_entries {} {
    set out {}
    foreach e {rise fall} {
        lappend out input_threshold_pct_$e delay_threshold_pct output_threshold_pct_$e delay_threshold_pct \
            slew_lower_threshold_pct_$e slew_lower_pct slew_upper_threshold_pct_$e slew_upper_pct
    }
    lappend out slew_derate_from_library slew_derate_from_library
    return $out
}

# ---- reading the Liberty: blocks found by brace counting, attributes by pattern ----

# The direct child groups of BODY: list of {type argument body}.
proc resim::groups {body} {
    set out {}
    set from 0
    while {[regexp -indices -start $from -- {(\w+)\s*\(([^(){};]*)\)\s*\{} $body m type arg]} {
        set open [expr {[lindex $m 1]}]
        set depth 0; set close -1
        for {set k $open} {$k < [string length $body]} {incr k} {
            set ch [string index $body $k]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { set close $k; break } }
        }
        if {$close < 0} { error "Liberty group '[string range $body {*}$m]' is not closed" }
        lappend out [list [string range $body {*}$type] [string trim [string range $body {*}$arg] " \""] \
            [string range $body [expr {$open + 1}] [expr {$close - 1}]]]
        set from [expr {$close + 1}]
    }
    return $out
}

# BODY's own text, without its nested groups (so an attribute is read at its own level).
proc resim::own {body} {
    set out ""; set depth 0
    foreach ch [split $body ""] {
        if {$ch eq "\{"} { incr depth; continue }
        if {$ch eq "\}"} { incr depth -1; continue }
        if {!$depth} { append out $ch }
    }
    return $out
}

# Every value of simple attribute NAME at BODY's own level (a list: an attribute given twice gives two).
proc resim::attrs {body name} {
    set out {}
    foreach {- v} [regexp -all -inline -- "(?:^|\[;\\s\])$name\\s*:\\s*(\[^;\]*);" [own $body]] {
        lappend out [string trim [string trim $v] \"]
    }
    return $out
}
# Every argument list of complex attribute NAME at BODY's own level.
proc resim::complex_attrs {body name} {
    set out {}
    foreach {- v} [regexp -all -inline -- "\\m$name\\s*\\((\[^)\]*)\\)" [own $body]] { lappend out $v }
    return $out
}

proc resim::nums {s} {
    set out {}
    foreach w [split [string map {\" " " \\ " "} $s] ", \t\n"] {
        if {$w eq ""} continue
        if {![string is double -strict $w]} { error "'$w' is not a number" }
        lappend out $w
    }
    return $out
}

# The library group of a Liberty file -> {name body}.
proc resim::library {path} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set libs [lmap g [groups $text] { if {[lindex $g 0] ne "library"} continue; set g }]
    if {[llength $libs] != 1} { error "$path: [llength $libs] library groups, want 1" }
    return [lrange [lindex $libs 0] 1 2]
}

# The entries of one cell group of the Liberty, as a list {key value ...} with every occurrence (a key
# given twice is listed twice). Keys are those of resim::expected for the entries it names; anything
# else is listed under a key of its own (and is extra). Values: a number's text, a list of numbers for a
# range, a table dict {i1 i2 values} or an error text for a table, the text for function, three_state,
# timing_sense and timing_type.
proc resim::liberty_entries {cell body exp} {
    variable table_kinds; variable input_entries
    set sc [dict get $exp spec]
    set ins [dict get $sc inputs]; set out [dict get $sc output]
    set e {}
    foreach v [attrs $body cell_leakage_power] { lappend e "cell_leakage_power" $v }
    foreach g [groups $body] {
        lassign $g type arg b
        switch $type {
            leakage_power {
                set whens [attrs $b when]
                set vals [attrs $b value]
                if {[llength $whens] != 1} { lappend e "leakage_power with [llength $whens] `when` attributes" ""; continue }
                set w [lindex $whens 0]
                set s [parse_when $w [leak_pins $sc]]
                set of [expr {[dict get $sc three_state] eq "" ? "the inputs $ins" : "the inputs $ins and the output $out"}]
                set key [expr {$s eq "" ? "leakage_power when '$w' (no state of $of)" : "leakage_power when [state_word $s]"}]
                lappend e $key [expr {[llength $vals] == 1 ? [lindex $vals 0] : "[llength $vals] values"}]
            }
            pin {
                set pin $arg
                set dirs [attrs $b direction]
                if {$pin eq $out && $dirs eq "output"} {
                    lappend e "pin $out" ""
                    foreach f [attrs $b function] { lappend e "pin $out function" $f }
                    foreach f [attrs $b three_state] { lappend e "pin $out three_state" $f }
                    foreach tg [groups $b] {
                        lassign $tg ttype - tb
                        if {$ttype ne "timing"} { lappend e "pin $out: a $ttype group" ""; continue }
                        set rel [attrs $tb related_pin]; set whens [attrs $tb when]
                        if {[llength $rel] != 1 || [lindex $rel 0] ni $ins} { lappend e "pin $out: a timing group from '[join $rel ,]', no input of $ins" ""; continue }
                        set rel [lindex $rel 0]
                        set others [lmap p $ins { if {$p eq $rel} continue; set p }]
                        if {[llength $whens] > 1} { lappend e "timing $rel -> $out with [llength $whens] `when` attributes" ""; continue }
                        set when ""
                        if {[llength $whens] == 1} {
                            set when [parse_when [lindex $whens 0] $others]
                            if {$when eq ""} { lappend e "timing $rel -> $out when '[lindex $whens 0]' (no state of the other inputs $others)" ""; continue }
                        }
                        # A group whose one timing_type is a three-state type is keyed by it; any other
                        # group by its pin and `when` alone, its timing_type an entry of its own.
                        set types [attrs $tb timing_type]
                        set type [lindex $types 0]
                        set tt [expr {[llength $types] == 1 && [dict exists [three_state_kinds] $type] ? $type : ""}]
                        set k [group_key $rel $out $when $tt]
                        lappend e $k ""
                        foreach v [attrs $tb timing_sense] { lappend e "$k timing_sense" $v }
                        foreach v $types { lappend e "$k timing_type" $v }
                        foreach t [groups $tb] {
                            lassign $t kind - body3
                            if {$kind ni $table_kinds} { lappend e "$k $kind" ""; continue }
                            lappend e "$k $kind" [table_of $body3]
                        }
                    }
                } elseif {$pin in $ins && $dirs eq "input"} {
                    lappend e "pin $pin" ""
                    foreach a {capacitance rise_capacitance fall_capacitance} { foreach v [attrs $b $a] { lappend e "pin $pin $a" $v } }
                    foreach a {rise_capacitance_range fall_capacitance_range} {
                        foreach v [complex_attrs $b $a] { lappend e "pin $pin $a" [expr {[catch {nums $v} n] ? "'$v'" : $n}] }
                    }
                    foreach t [groups $b] { lappend e "pin $pin: a [lindex $t 0] group" "" }
                } else {
                    lappend e "pin $pin (direction '[join $dirs ,]')" ""
                }
            }
            default { lappend e "a $type group in the cell" "" }
        }
    }
    return $e
}

# A table body -> dict i1 i2 values, or an error text when its numbers do not read.
proc resim::table_of {body} {
    if {[catch {
        set parts {}
        foreach a {index_1 index_2 values} {
            set v [complex_attrs $body $a]
            if {[llength $v] != 1} { error "$a given [llength $v] times" }
            dict set parts $a [nums [lindex $v 0]]
        }
        set n [expr {[llength [dict get $parts index_1]] * [llength [dict get $parts index_2]]}]
        if {[llength [dict get $parts values]] != $n || !$n} { error "[llength [dict get $parts values]] values for [llength [dict get $parts index_1]]x[llength [dict get $parts index_2]]" }
    } msg]} { return "unreadable table: $msg" }
    return [dict create i1 [dict get $parts index_1] i2 [dict get $parts index_2] values [dict get $parts values]]
}

# Judges the entries of CELL's group BODY against the expected set EXP: a row for each missing, repeated
# or extra entry, one for the function, one per group's sense against the function, one per table whose
# index_1 or index_2 is not the spec's. Returns {key value} of the entries present exactly once.
proc resim::judge_entries {tag cell body exp} {
    variable entries_judged
    set sc [dict get $exp spec]
    set counts {}; set values {}
    foreach {k v} [liberty_entries $cell $body $exp] { dict incr counts $k; dict set values $k $v }
    set once {}
    foreach k [dict get $exp keys] {
        incr entries_judged
        set n [expr {[dict exists $counts $k] ? [dict get $counts $k] : 0}]
        if {$n == 0} { fail_row "$tag entry $k: missing (the specification names it)"; continue }
        if {$n > 1} { fail_row "$tag entry $k: given $n times (the specification names it once)"; continue }
        dict set once $k [dict get $values $k]
    }
    dict for {k n} $counts {
        if {$k ni [dict get $exp keys]} { fail_row "$tag entry $k: extra (the specification does not name it)[expr {$n > 1 ? ", given $n times" : ""}]" }
    }
    # The function against the spec's, in every state.
    set fk "pin [dict get $sc output] function"
    if {[dict exists $once $fk]} {
        set f [dict get $once $fk]
        set bad_states {}
        foreach s [dict get $exp states] {
            if {[catch {liberty_value $f $s} v]} { set bad_states [list "not read: $v"]; break }
            if {$v != [spec_value $sc $s]} { lappend bad_states [state_word $s] }
        }
        if {[llength $bad_states]} { fail_row "$tag function '$f': differs from the spec's [dict get $sc output] = [dict get $sc expr] in [join $bad_states {, }]" } else { pass_row "$tag function '$f': the spec's in every state" }
    }
    # The output's three_state attribute: the spec's three_state input.
    set tk "pin [dict get $sc output] three_state"
    if {[dict exists $once $tk]} {
        if {[dict get $once $tk] ne [dict get $sc three_state]} {
            fail_row "$tag $tk '[dict get $once $tk]': the spec's three_state input is [dict get $sc three_state]"
        } else { pass_row "$tag $tk '[dict get $once $tk]': the spec's three_state input" }
    }
    # Each group's sense against the function; each table on the spec's indices.
    set i1 [nums [spec::value liberty index_1_slew_ns]]
    set i2 [nums [spec::value liberty index_2_load_pf_x[dict get $sc drive]]]
    foreach g [dict get $exp groups] {
        set k [dict get $g key]
        set type [dict get $g type]
        # The sense of a combinational group comes from the function; that of a three-state group from
        # the spec's three_state input (at 1 the output is off).
        set from [expr {$type eq "combinational" ? "the function gives" : "the spec's three_state input [dict get $g pin] (off at 1) gives"}]
        if {[dict exists $once "$k timing_sense"] && [dict get $once "$k timing_sense"] ne [dict get $g sense]} {
            fail_row "$tag $k: timing_sense [dict get $once "$k timing_sense"], $from [dict get $g sense]"
        }
        if {[dict exists $once "$k timing_type"] && [dict get $once "$k timing_type"] ne $type} {
            fail_row "$tag $k: timing_type [dict get $once "$k timing_type"], the specification gives $type"
        }
        foreach kind [dict get $g kinds] {
            if {![dict exists $once "$k $kind"]} continue
            set t [dict get $once "$k $kind"]
            if {[string match "unreadable table:*" $t]} { fail_row "$tag $k $kind: $t"; dict unset once "$k $kind"; continue }
            if {![same_numbers [dict get $t i1] $i1] || ![same_numbers [dict get $t i2] $i2]} {
                fail_row "$tag $k $kind: index_1 '[dict get $t i1]' index_2 '[dict get $t i2]', the spec's are '$i1' and '$i2'"
                dict unset once "$k $kind"
                continue
            }
            # A disable time does not depend on the load (the spec's section on three-state timing):
            # every index_2 column of a row holds the same figure.
            if {$type eq "three_state_disable"} {
                set n2 [llength $i2]
                set v [dict get $t values]
                for {set r 0} {$r < [llength $i1]} {incr r} {
                    set row [lrange $v [expr {$r * $n2}] [expr {$r * $n2 + $n2 - 1}]]
                    if {[llength [lsort -unique -real $row]] != 1} {
                        fail_row "$tag $k $kind: row [expr {$r + 1}] (index_1 [lindex $i1 $r]) holds '[join $row {, }]', not one figure in every index_2 column (a disable time does not depend on the load)"
                        dict unset once "$k $kind"
                        break
                    }
                }
            }
        }
    }
    return $once
}
proc resim::same_numbers {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b { if {$x != $y} { return 0 } }
    return 1
}

# The library-level thresholds of BODY against the spec's liberty table.
proc resim::judge_library {tag body} {
    variable entries_judged
    foreach {attr row} [library_entries] {
        incr entries_judged
        set want [spec::value liberty $row]
        set got [attrs $body $attr]
        if {[llength $got] != 1} { fail_row "$tag library $attr: given [llength $got] times (the specification names it once, $want)"; continue }
        set got [lindex $got 0]
        if {![string is double -strict $got] || $got != $want} { fail_row "$tag library $attr: $got, the spec's liberty $row is $want" } else { pass_row "$tag library $attr: $got, the spec's $row" }
    }
}

# The cell groups of a library body: {name body ...} (a name may come twice).
proc resim::cell_groups {body} {
    set out {}
    foreach g [groups $body] { if {[lindex $g 0] eq "cell"} { lappend out [lindex $g 1] [lindex $g 2] } }
    return $out
}

# ---- netlists ----

# The driver's subcircuit alone, from the kit's netlist, written to PATH. The kit's file defines every
# kit cell too, and ngspice takes the first of two subcircuits of one name without a word: a kit cell
# under test would be simulated from the kit's schematic instead of its extracted netlist.
proc resim::driver_netlist {cell path} {
    variable kit; variable driver
    if {$cell eq $driver} { error "$cell is the driver of the arcs: it cannot be judged with itself" }
    set src [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [slurp $src]
    if {![regexp -nocase -indices -line "^\\.subckt\\s+$driver\\s" $text at]} { error "$src has no .subckt $driver" }
    set end [string first "\n.ends" $text [lindex $at 0]]
    if {$end < 0} { error "$src: .subckt $driver has no .ends" }
    set end [string first "\n" $text [expr {$end + 1}]]
    set sub [string range $text [lindex $at 0] [expr {$end < 0 ? "end" : $end - 1}]]
    spit $path "* $driver, from [file tail $src] (flow/resim.tcl)\n$sub\n"
    return $path
}

# Linear interpolation of a table along index_1 at SLEW, in column J of index_2.
proc resim::lookup {table slew j} {
    set i1 [dict get $table i1]; set n2 [llength [dict get $table i2]]
    set v [dict get $table values]
    set k 0
    while {$k < [llength $i1] - 2 && $slew > [lindex $i1 [expr {$k + 1}]]} { incr k }
    set x0 [lindex $i1 $k]; set x1 [lindex $i1 [expr {$k + 1}]]
    set y0 [lindex $v [expr {$k * $n2 + $j}]]; set y1 [lindex $v [expr {($k + 1) * $n2 + $j}]]
    return [expr {$y0 + ($y1 - $y0) * ($slew - $x0) / ($x1 - $x0)}]
}

# The instance's nodes: the netlist's port ORDER through MAP {port node}.
proc resim::node_list {order map} { return [join [lmap p $order {dict get $map $p}]] }

# ---- ngspice ----

# Runs each deck {name deck} in its own folder under DIR, N at once, with a progress line as each one
# ends and at least every heartbeat_ms while any runs; returns {name logtext}.
proc resim::ngspice {decks dir n tag} {
    variable heartbeat_ms
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "tool 'ngspice' is not on PATH" }
    if {![string is integer -strict $n] || $n < 1} { error "-jobs '$n' is not a count of one or more" }
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set init "[slurp [file join $resim::kit libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    set pending {}
    foreach {name deck} $decks {
        set d [file join $dir $name]
        file delete -force $d; file mkdir $d
        spit [file join $d .spiceinit] $init
        spit [file join $d $name.sp] $deck
        lappend pending $name
    }
    set total [llength $pending]
    variable running {}; variable ended {}; variable event 0
    set t0 [clock milliseconds]
    set logs {}; set failed {}
    set here [pwd]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $n} {
            set name [lindex $pending 0]; set pending [lrange $pending 1 end]
            cd [file join $dir $name]
            set ch [open |[list {*}$exe -b $name.sp -o $name.log 2>@1] r]
            cd $here
            fconfigure $ch -blocking 0
            dict set running $ch $name
            fileevent $ch readable [list resim::deck_output $ch]
        }
        set beat [after $heartbeat_ms [list set ::resim::event beat]]
        vwait ::resim::event
        after cancel $beat
        set secs [expr {([clock milliseconds] - $t0) / 1000}]
        if {$event eq "beat"} {
            progress "$tag: still running [join [dict values $running] {, }] ($secs s)"
            continue
        }
        foreach {name code out} $ended {
            if {$code} { lappend failed "$name.sp: [string range [string trim $out] 0 300]"; continue }
            dict set logs $name [slurp [file join $dir $name $name.log]]
            progress "$tag: deck $name done ([dict size $logs] of $total, $secs s)"
        }
        set ended {}
    }
    if {[llength $failed]} { error "ngspice failed on [join $failed { | }] (decks under $dir)" }
    return $logs
}
proc resim::deck_output {ch} {
    variable running; variable ended; variable outputs
    append outputs($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set code [catch {close $ch}]
    lappend ended [dict get $running $ch] $code $outputs($ch)
    unset outputs($ch)
    dict unset running $ch
    set ::resim::event done
}

# Values of NAMES ("name = number" lines); a missing or failed one is an error.
proc resim::values {log names what} {
    set got {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+.0-9eE]+)(\s|$)} $line -> n v] && [string is double -strict $v]} { dict set got [string tolower $n] $v }
    }
    foreach n $names { if {![dict exists $got $n]} { error "$what: no value for $n (see its ngspice log)" } }
    return $got
}

proc resim::fill {name map} {
    set t [slurp [file join $resim::root bench $name]]
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set t [string map $m $t]
    if {[regexp {\{\{\w+\}\}} $t left]} { error "bench $name: $left left" }
    return $t
}

# ---- one cell at one corner ----

# Compares the entries L (judge_entries: those present once) of cell CELL, expected set EXP, at CORNER
# with a simulation of NETLIST.
proc resim::cell {cell corner exp L netlist rundir jobs} {
    variable kit; variable load_indices; variable ramp_ns; variable driver; variable table_kinds; variable compared
    set tag "$cell $corner"
    set sc [dict get $exp spec]

    set crow [spec::row corners $corner]
    set vs [dict get $crow supply_v]
    foreach x [list $vs [dict get $crow temp_c]] { if {![string is double -strict $x]} { error "spec corners row $corner: '$x' is not a number" } }
    # Thresholds as fractions of the supply (spec table liberty).
    foreach {var row} {mid delay_threshold_pct lo slew_lower_pct hi slew_upper_pct} {
        set pct [spec::value liberty $row]
        if {![string is double -strict $pct] || $pct <= 0 || $pct >= 100} { error "spec liberty $row '$pct' is not a percentage" }
        set $var [expr {$pct / 100.0 * $vs}]
    }
    set level_lo [expr {[spec::limit resim_level_low_max_frac] * $vs}]
    set level_hi [expr {[spec::limit resim_level_high_min_frac] * $vs}]
    set base [dict create MODELS [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        SECTION [dict get $crow model_section] TEMP [dict get $crow temp_c] SUPPLY $vs NETLIST $netlist \
        KIT_SPICE [driver_netlist $cell [file join $rundir driver.spice]]]
    set ports [dict get $sc ports]
    # The netlist's own port order.
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" [slurp $netlist] -> sub]} { error "$netlist has no .subckt $cell" }
    set order [lsearch -all -inline -not -glob $sub *=*]
    if {[lsort $order] ne [lsort $ports]} { error "$netlist: ports '$order', the spec has '$ports'" }
    set out [dict get $sc output]
    set ins [dict get $sc inputs]
    set ts [dict get $sc three_state]
    set i2 [nums [spec::value liberty index_2_load_pf_x[dict get $sc drive]]]
    foreach j $load_indices {
        if {[lindex $i2 $j] eq ""} { error "spec liberty index_2_load_pf_x[dict get $sc drive] has no entry $j" }
    }

    # Leakage: every leakage state, every pin of a copy on its own source; in a three-state cell's
    # disabled states a source (the bus) holds the output at the state's level and counts like the others.
    set copies ""; set prints ""; set names {}
    set lstates [dict get $exp leak_states]
    set k 0
    foreach ls $lstates {
        set s [dict get $ls state]; set z [dict get $ls z]
        set m [dict create VDD p$k VSS 0 $out q$k]
        append copies "vp$k p$k 0 $vs\n"
        foreach p $ins {
            dict set m $p i${k}_$p
            append copies "vi${k}_$p i${k}_$p 0 [expr {[dict get $s $p] ? $vs : 0}]\n"
        }
        set terms [list "$vs*i(vp$k)"]
        foreach p $ins { if {[dict get $s $p]} { lappend terms "$vs*i(vi${k}_$p)" } }
        if {$z ne "" && ![enabled $sc $s]} {
            append copies "vq$k q$k 0 [expr {$z ? $vs : 0}]\n"
            if {$z} { lappend terms "$vs*i(vq$k)" }
        }
        append copies "xc$k [node_list $order $m] $cell\n"
        append prints "let pw$k = -([join $terms { + }])\nprint pw$k\n"
        lappend names pw$k
        incr k
    }
    set decks [list leakage [fill resim_leakage.sp [dict merge $base [dict create COPIES $copies PRINTS $prints]]]]

    # Capacitance: each pin in each state of the others, the output on the lightest load of the spec's
    # index_2 for the drive (a three-state cell's output floats on it while disabled); rise over the first
    # half, fall over the second.
    set half 1.5
    set copies ""; set cap_names {}; set cap_map {}
    set k 0
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        foreach s [all_states $others] {
            set m [dict create VDD vdd VSS 0 $out c$k $pin d$k]
            dict for {p v} $s { dict set m $p [expr {$v ? "vdd" : 0}] }
            append copies "vd$k d$k 0 pwl(0 0 0.2n 0 [expr {0.2 + $ramp_ns}]n $vs ${half}n $vs [expr {$half + $ramp_ns}]n 0)\n"
            append copies "xc$k [node_list $order $m] $cell\ncl$k c$k 0 [lindex $i2 0]p\n"
            append copies ".meas tran qr$k integ i(vd$k) from=0.1n to=${half}n\n.meas tran qf$k integ i(vd$k) from=${half}n to=[expr {2 * $half}]n\n"
            lappend cap_names qr$k qf$k
            lappend cap_map $k $pin [state_word $s]
            incr k
        }
    }
    lappend decks capacitance [fill resim_capacitance.sp [dict merge $base [dict create COPIES $copies T_END [expr {2 * $half + 0.1}]n]]]

    # Arcs, one deck per input pin but the three_state one: every state of the other inputs in which the
    # cell drives its output and the spec's function passes the pin through, into each load.
    # The ramp's rising and falling edges start at tr and tf (ns), far enough apart for the heaviest load
    # compared; the output's levels are read 0.05 ns before each.
    variable edge_ns; variable window_ns; variable window_ns_per_pf
    set tr $edge_ns
    set heaviest [tcl::mathfunc::max {*}[lmap j $load_indices {lindex $i2 $j}]]
    set tf [format %.4g [expr {$tr + max($window_ns, $window_ns_per_pf * $heaviest)}]]
    set settled [expr {[spec::limit resim_settled_frac] * $vs}]
    set arc_map {}; set arc_decks {}
    set k 0
    foreach pin $ins {
        if {$pin eq $ts} continue
        set others [lsearch -all -inline -not -exact $ins $pin]
        set copies ""; set arc_names {}
        foreach s [all_states $others] {
          if {![enabled $sc [dict merge $s [list $pin 0]]]} continue
          if {[spec_value $sc [dict merge $s [list $pin 0]]] == [spec_value $sc [dict merge $s [list $pin 1]]]} continue
          foreach j $load_indices {
            set c [lindex $i2 $j]
            set m [dict create VDD vdd VSS 0 $out y$k $pin a$k]
            dict for {p v} $s { dict set m $p [expr {$v ? "vdd" : 0}] }
            append copies "xb$k a$k ramp vdd 0 $driver\nxc$k [node_list $order $m] $cell\ncy$k y$k 0 ${c}p\n"
            append copies ".meas tran sa$k trig v(a$k) val=$lo rise=1 targ v(a$k) val=$hi rise=1\n"
            append copies ".meas tran sb$k trig v(a$k) val=$hi fall=1 targ v(a$k) val=$lo fall=1\n"
            append copies ".meas tran da$k trig v(a$k) val=$mid rise=1 targ v(y$k) val=$mid cross=1\n"
            append copies ".meas tran db$k trig v(a$k) val=$mid fall=1 targ v(y$k) val=$mid cross=2\n"
            append copies ".meas tran ta$k trig v(y$k) val=$lo cross=1 targ v(y$k) val=$hi cross=1\n"
            append copies ".meas tran tb$k trig v(y$k) val=$lo cross=2 targ v(y$k) val=$hi cross=2\n"
            append copies ".meas tran ya$k find v(y$k) at=[format %g [expr {$tr - 0.05}]]n\n.meas tran yb$k find v(y$k) at=[format %g [expr {$tf - 0.05}]]n\n"
            foreach x {sa sb da db ta tb ya yb} { lappend arc_names $x$k }
            lappend arc_map $k $pin $s $j arcs_$pin
            incr k
          }
        }
        if {![llength $arc_names]} continue
        dict set arc_decks arcs_$pin $arc_names
        lappend decks arcs_$pin [fill resim_arc.sp [dict merge $base [dict create COPIES $copies T_RISE ${tr}n \
            T_RISE_END [expr {$tr + $ramp_ns}]n T_FALL ${tf}n T_FALL_END [expr {$tf + $ramp_ns}]n T_END [expr {2 * $tf}]n]]]
    }

    # Three-state arcs (the spec's section on three-state timing, table three_state), one deck: for each
    # state of the other inputs, the level V the cell drives when on.
    #   enable, into each load: the pin through the driver from a ramp that starts high (off), falls at
    #     tr (on) and rises at tf_ts (a window of enable_window_ns_per_pf); the output carries the load
    #     alone and starts floating at the rail opposite V (an .ic on its node for the initial operating
    #     point, nothing after time 0).
    #   disable, once: the pin from a ramp that starts low (on) and rises at tr (off); an ideal source
    #     holds the output at the rail opposite V; the time from the pin's delay threshold until that
    #     source's current has fallen to release_frac of its value 0.05 ns before the ramp starts.
    set ts_map {}; set ts_names {}
    if {$ts ne ""} {
        set frac [spec::release_frac]
        set others [lsearch -all -inline -not -exact $ins $ts]
        set copies ""; set measures ""
        variable enable_window_ns_per_pf
        set tf_ts [format %.4g [expr {$tr + max($window_ns, $enable_window_ns_per_pf * $heaviest / [dict get $sc drive])}]]
        set before [format %g [expr {$tr - 0.05}]]n; set after [format %g [expr {$tf_ts - 0.05}]]n
        foreach s [all_states $others] {
            set v [spec_value $sc [dict merge $s [list $ts 0]]]
            set opposite [expr {$v ? 0 : $vs}]
            foreach j $load_indices {
                set m [dict create VDD vdd VSS 0 $out y$k $ts a$k]
                dict for {p x} $s { dict set m $p [expr {$x ? "vdd" : 0}] }
                append copies "xb$k a$k rampn vdd 0 $driver\nxc$k [node_list $order $m] $cell\ncy$k y$k 0 [lindex $i2 $j]p\n.ic v(y$k)=$opposite\n"
                append measures "meas tran s$k trig v(a$k) val=$hi fall=1 targ v(a$k) val=$lo fall=1\n"
                append measures "meas tran d$k trig v(a$k) val=$mid fall=1 targ v(y$k) val=$mid cross=1\n"
                append measures "meas tran t$k trig v(y$k) val=$lo cross=1 targ v(y$k) val=$hi cross=1\n"
                append measures "meas tran ya$k find v(y$k) at=$before\nmeas tran yb$k find v(y$k) at=$after\n"
                foreach x {s d t ya yb} { lappend ts_names $x$k }
                lappend ts_map [dict create k $k pin $ts kind enable state $s v $v load $j]
                incr k
            }
            set m [dict create VDD vdd VSS 0 $out y$k $ts a$k]
            dict for {p x} $s { dict set m $p [expr {$x ? "vdd" : 0}] }
            append copies "xb$k a$k ramp vdd 0 $driver\nxc$k [node_list $order $m] $cell\nvz$k y$k 0 $opposite\n"
            append measures "meas tran s$k trig v(a$k) val=$lo rise=1 targ v(a$k) val=$hi rise=1\n"
            append measures "meas tran i0$k find i(vz$k) at=$before\nmeas tran ie$k find i(vz$k) at=$after\n"
            append measures "let th$k = $frac * i0$k\n"
            append measures "meas tran d$k trig v(a$k) val=$mid rise=1 targ i(vz$k) val=\$&th$k cross=1\n"
            foreach x {s i0 ie d} { lappend ts_names $x$k }
            lappend ts_map [dict create k $k pin $ts kind disable state $s v $v]
            incr k
        }
        lappend decks three_state [fill resim_three_state.sp [dict merge $base [dict create COPIES $copies MEASURES $measures \
            T_FIRST ${tr}n T_FIRST_END [expr {$tr + $ramp_ns}]n T_SECOND ${tf_ts}n T_SECOND_END [expr {$tf_ts + $ramp_ns}]n T_END [expr {2 * $tf_ts}]n]]]
    }

    progress "$tag: [expr {[llength $decks] / 2}] ngspice decks (leakage, capacitance, arcs per input[expr {$ts eq "" ? "" : ", three-state arcs"}]), $jobs at once"
    set logs [ngspice $decks $rundir $jobs $tag]

    # ---- compare ----
    set lk [values [dict get $logs leakage] $names "$tag leakage"]
    set sum 0.0
    set k 0
    foreach ls $lstates {
        set w [dict get $ls word]
        set sim [expr {[dict get $lk pw$k] * 1e12}]
        set sum [expr {$sum + $sim}]
        check "$tag leakage when $w (pW)" [entry $L "leakage_power when $w"] $sim leakage
        incr k
    }
    check "$tag cell_leakage_power (pW, mean of the states)" [entry $L "cell_leakage_power"] [expr {$sum / [llength $lstates]}] leakage

    set q [values [dict get $logs capacitance] $cap_names "$tag capacitance"]
    set per {}
    foreach {k pin w} $cap_map {
        dict lappend per $pin,rise [expr {-[dict get $q qr$k] / $vs * 1e12}]
        dict lappend per $pin,fall [expr {[dict get $q qf$k] / $vs * 1e12}]
    }
    foreach pin $ins {
        set means {}
        foreach e {rise fall} {
            set vals [dict get $per $pin,$e]
            lassign [least_greatest $vals] least greatest
            set mean [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
            lappend means $mean
            check "$tag $pin ${e}_capacitance (pF, mean of the states)" [entry $L "pin $pin ${e}_capacitance"] $mean capacitance
            set range [entry $L "pin $pin ${e}_capacitance_range"]
            if {$range ne "" && [llength $range] != 2} { set range "'$range' is not two numbers" }
            if {[llength $range] == 2 && [lindex $range 0] > [lindex $range 1]} {
                fail_row "$tag $pin ${e}_capacitance_range ($range): its first number, the least, is above its second"
            }
            check "$tag $pin ${e}_capacitance_range least (pF)" [expr {[llength $range] == 2 ? [lindex $range 0] : $range}] $least capacitance
            check "$tag $pin ${e}_capacitance_range greatest (pF)" [expr {[llength $range] == 2 ? [lindex $range 1] : $range}] $greatest capacitance
        }
        check "$tag $pin capacitance (pF, mean of rise and fall)" [entry $L "pin $pin capacitance"] [expr {([lindex $means 0] + [lindex $means 1]) / 2.0}] capacitance
    }

    # Per copy: sense, and figures by output edge.
    set sims {}
    set measured {}
    dict for {deck arc_names} $arc_decks { dict set measured $deck [values [dict get $logs $deck] $arc_names "$tag $deck"] }
    foreach {k pin s j deck} $arc_map {
        set a [dict get $measured $deck]
        set y0 [dict get $a ya$k]; set y1 [dict get $a yb$k]
        set sense [sense_of $y0 $y1 $level_lo $level_hi]
        # Each edge starts from a settled output: within resim_settled_frac of a rail before each.
        set what "$tag $pin -> $out when [state_word $s], load index_2\[$j\] [lindex $i2 $j] pF"
        foreach y [list $y0 $y1] edge {first second} { settle_row $what $y $edge $vs $settled }
        set up [expr {$sense eq "negative_unate" ? "b" : "a"}]
        set dn [expr {$sense eq "negative_unate" ? "a" : "b"}]
        lappend sims [dict create pin $pin load $j state $s word [state_word $s] sense $sense \
            in_slew_for_rise [expr {[dict get $a s$up$k] * 1e9}] in_slew_for_fall [expr {[dict get $a s$dn$k] * 1e9}] \
            cell_rise [expr {[dict get $a d$up$k] * 1e9}] cell_fall [expr {[dict get $a d$dn$k] * 1e9}] \
            rise_transition [expr {abs([dict get $a t$up$k]) * 1e9}] fall_transition [expr {abs([dict get $a t$dn$k]) * 1e9}]]
    }
    # Three-state copies: each figure under the table kind of its edge (resim::three_state_sims).
    set ts_sims {}
    if {$ts ne ""} {
        set a [values [dict get $logs three_state] $ts_names "$tag three_state"]
        set ts_sims [three_state_sims $ts_map $a $load_indices $level_lo $level_hi $frac]
        # Each enable copy starts floating at the opposite rail and is driven to its level before the
        # pin's second edge: within resim_settled_frac of those rails.
        enable_settle_rows $ts_map $a $vs $settled $tag $out $i2
    }
    foreach g [dict get $exp groups] {
      set gk [dict get $g key]
      set pin [dict get $g pin]
      set type [dict get $g type]
      set words [lmap s [dict get $g states] {state_word $s}]
      foreach j $load_indices {
        set when [dict get $g when]
        set label "$tag $pin -> $out [expr {$type eq "combinational" ? "" : "$type "}][dict get $g sense][expr {$when eq "" ? "" : " when [state_word $when]"}], load index_2\[$j\] [lindex $i2 $j] pF"
        # The simulated states this group stands for.
        set pool [expr {$type eq "combinational" ? $sims : $ts_sims}]
        set mine {}
        foreach x $pool {
            if {[dict get $x pin] eq $pin && [dict get $x load] == $j && [dict get $x word] in $words && ($type eq "combinational" || [dict get $x type] eq $type)} { lappend mine $x }
        }
        if {[llength $mine] != [llength $words]} { error "$label: [llength $mine] simulated states for [llength $words]" }
        set senses [lsort -unique [lmap x $mine {dict get $x sense}]]
        set want [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        incr compared
        if {![dict exists $L "$gk timing_sense"]} {
            fail_row "$label timing_sense: the Liberty has no such entry"
        } elseif {[dict get $L "$gk timing_sense"] ne $want} {
            fail_row "$label: timing_sense [dict get $L "$gk timing_sense"], the simulation shows $want"
        } else { pass_row "$label: timing_sense as simulated ($want)" }
        foreach kind [dict get $g kinds] {
            set slew_key [expr {[string match *rise* $kind] ? "in_slew_for_rise" : "in_slew_for_fall"}]
            # The greatest simulated figure over the states that give this edge, and the table at that
            # state's input slew.
            set x [greatest_with $mine $kind]
            if {$x eq ""} { error "$label $kind: no simulated state gives this edge" }
            set at [dict get $x $slew_key]
            set t [entry $L "$gk $kind"]
            check "$label $kind (ns) at [format %.4g $at] ns slew" [expr {$t eq "" ? "" : [lookup $t $at $j]}] [dict get $x $kind] time
        }
      }
    }
}

# A row for an arc copy's output level Y (V) before the input's EDGE (first, second): it passes within
# SETTLED (V: resim_settled_frac x the supply VS) of a rail, else the window before that edge was too
# short. With RAIL (V), within SETTLED of that rail alone (an enable copy: the floating start before the
# first edge, the driven level before the second), and WHY says what a level away from it means.
# Returns 1 when it passed.
proc resim::settle_row {what y edge vs settled {rail ""} {why "the window was too short"}} {
    if {$rail eq ""} {
        set off [expr {min(abs($y), abs($vs - $y))}]
        set from "a rail"
    } else {
        set off [expr {abs($y - $rail)}]
        set from [format "the rail at %g V" $rail]
    }
    if {$off > $settled} {
        fail_row [format "%s: the output sat at %.6g V before the input's %s edge, %.3g V from %s (limit resim_settled_frac, %.3g V): %s" $what $y $edge $off $from $settled $why]
        return 0
    }
    pass_row [format "%s: the output settled within %.3g V of %s before the input's %s edge" $what $off $from $edge]
    return 1
}

# The settle rows of a three-state cell's enable copies (MAP as resim::three_state_sims takes it, A the
# measured values): before the pin's first edge (it falls: on) the floating output at the rail opposite
# the level V the cell drives, as its .ic set it; before the second edge (it rises: off) the output at
# V, the cell having driven it there. Both within SETTLED (V: resim_settled_frac x the supply VS). TAG and
# OUT name the cell, corner and output; I2 the loads of the spec's index_2.
proc resim::enable_settle_rows {map a vs settled tag out i2} {
    foreach c $map {
        if {[dict get $c kind] ne "enable"} continue
        set k [dict get $c k]; set v [dict get $c v]; set j [dict get $c load]
        set what "$tag [dict get $c pin] -> $out three_state_enable when [state_word [dict get $c state]], load index_2\[$j\] [lindex $i2 $j] pF"
        settle_row $what [dict get $a ya$k] first $vs $settled [expr {$v ? 0 : $vs}] "the floating output did not start at the rail opposite the one the cell drives"
        settle_row $what [dict get $a yb$k] second $vs $settled [expr {$v ? $vs : 0}] "the output had not reached the level the cell drives: the window was too short"
    }
}

# The three-state copies' figures, one item per state of the other inputs, group type and load:
# {pin type load state word sense in_slew_for_rise in_slew_for_fall KIND FIGURE ...}, where each copy
# gives the table kinds of its edge only (V, the level the cell drives when on: enable cell_rise and
# rise_transition when V = 1 (Z->1), cell_fall and fall_transition when V = 0 (Z->0); disable cell_rise
# when V = 0 (0->Z), cell_fall when V = 1 (1->Z)). A disable copy, simulated once, stands for every load
# of LOADS. MAP: the copies as the deck was written ({k pin kind state v ?load?}); A: the measured values;
# LO, HI: the output levels that count as low and high (V); FRAC: release_frac.
proc resim::three_state_sims {map a loads lo hi frac} {
    set out {}
    foreach c $map {
        set k [dict get $c k]; set v [dict get $c v]; set s [dict get $c state]
        set slew [expr {[dict get $a s$k] * 1e9}]
        set item [dict create pin [dict get $c pin] state $s word [state_word $s] in_slew_for_rise $slew in_slew_for_fall $slew]
        if {[dict get $c kind] eq "enable"} {
            dict set item type three_state_enable
            dict set item load [dict get $c load]
            dict set item sense [enable_sense_of [dict get $a ya$k] [dict get $a yb$k] $v $lo $hi]
            set e [expr {$v ? "rise" : "fall"}]
            dict set item cell_$e [expr {[dict get $a d$k] * 1e9}]
            dict set item ${e}_transition [expr {abs([dict get $a t$k]) * 1e9}]
            lappend out $item
            continue
        }
        dict set item type three_state_disable
        dict set item sense [disable_sense_of [dict get $a i0$k] [dict get $a ie$k] $frac]
        dict set item [expr {$v ? "cell_fall" : "cell_rise"}] [expr {[dict get $a d$k] * 1e9}]
        foreach j $loads { lappend out [dict set item load $j] }
    }
    return $out
}

# The sense an enable copy shows: Y0 the output's level just before the pin's falling edge, Y1 before its
# rising edge (V); V the level the cell drives when on; a level counts as low at or below LO and as high
# at or above HI. The output starts at the rail opposite V: negative_unate when it sat there with the
# pin high and went to V after the pin fell; positive_unate when the cell had already driven it to V
# with the pin high; anything else is no sense at all, which fails its row.
proc resim::enable_sense_of {y0 y1 v lo hi} {
    set l0 [expr {$y0 <= $lo ? 0 : ($y0 >= $hi ? 1 : "")}]
    set l1 [expr {$y1 <= $lo ? 0 : ($y1 >= $hi ? 1 : "")}]
    if {$l0 ne "" && $l1 ne "" && $l0 == !$v && $l1 == $v} { return negative_unate }
    if {$l0 ne "" && $l1 ne "" && $l0 == $v && $l1 == $v} { return positive_unate }
    return "none (the output sat at $y0 V with the pin high and $y1 V after it fell; the cell drives [expr {$v ? "high" : "low"}] when on)"
}
# The sense a disable copy shows from the current of the source holding the output: I0 just before the
# pin's rising edge, I1 before its falling edge (A), FRAC release_frac. positive_unate when the rising
# edge released the output (|I1| at or under FRAC x |I0|); negative_unate when it turned the cell on
# (|I0| at or under FRAC x |I1|); anything else is no sense at all.
proc resim::disable_sense_of {i0 i1 frac} {
    if {abs($i1) <= $frac * abs($i0)} { return positive_unate }
    if {abs($i0) <= $frac * abs($i1)} { return negative_unate }
    return "none (the holding source carried $i0 A before the pin rose and $i1 A after)"
}

# An entry's value when present once, else "" (judge_entries has made its row).
proc resim::entry {L key} { return [expr {[dict exists $L $key] ? [dict get $L $key] : ""}] }

# {least greatest} of a list of numbers.
proc resim::least_greatest {vals} {
    if {![llength $vals]} { error "least_greatest: no values" }
    set s [lsort -real $vals]
    return [list [lindex $s 0] [lindex $s end]]
}

# The item (a dict) of ITEMS holding KEY whose KEY is greatest (the first such one); "" when no item
# holds KEY (a three-state copy holds the table kinds of its own edge only).
proc resim::greatest_with {items key} {
    set holding [lmap x $items { if {![dict exists $x $key]} continue; set x }]
    if {![llength $holding]} { return "" }
    return [greatest_of $holding $key]
}

# The item (a dict) of ITEMS whose KEY is greatest (the first such one).
proc resim::greatest_of {items key} {
    set best ""
    foreach x $items { if {$best eq "" || [dict get $x $key] > [dict get $best $key]} { set best $x } }
    if {$best eq ""} { error "greatest_of: no items" }
    return $best
}

# ---- judging ----

proc resim::limit_of {kind table} {
    switch $kind {
        time        { return [expr {max([spec::limit resim_rel] * abs($table), [spec::limit resim_abs_ns])}] }
        capacitance { return [expr {[spec::limit resim_capacitance_rel] * abs($table)}] }
        leakage     { return [expr {[spec::limit resim_leakage_rel] * abs($table)}] }
    }
    error "no limit kind $kind"
}

proc resim::check {label table sim kind} {
    variable compared
    incr compared
    if {$table eq ""} { fail_row "$label: the Liberty has no such entry (or not once)"; return }
    if {![string is double -strict $table]} { fail_row "$label: the Liberty has no number ('$table')"; return }
    set lim [limit_of $kind $table]
    set diff [expr {$sim - $table}]
    set line [format "%s: liberty %.6g sim %.6g diff %+.3g limit %.3g" $label $table $sim $diff $lim]
    if {abs($diff) <= $lim} { pass_row $line } else { fail_row $line }
}
# The sense an arc's copy shows: Y0 the output's level before the input rises, Y1 before it falls (V);
# a level counts as low at or below LO and as high at or above HI (the limits resim_level_low_max_frac and
# resim_level_high_min_frac times the supply). Anything else is no sense at all, which fails its row.
proc resim::sense_of {y0 y1 lo hi} {
    if {$y0 <= $lo && $y1 >= $hi} { return positive_unate }
    if {$y0 >= $hi && $y1 <= $lo} { return negative_unate }
    return "none (the output sat at $y0 V and $y1 V, not at the rails)"
}

proc resim::pass_row {line} { variable rows; lappend rows "ok   $line" }
proc resim::fail_row {line} { variable rows; variable bad; incr bad; lappend rows "FAIL $line" }

# The Liberty file name of CORNER (the project's naming: etchmux_stdcell_<corner>_<supply>V_<temp>C.lib).
proc resim::lib_name {corner} {
    set r [spec::row corners $corner]
    return [format "etchmux_stdcell_%s_%sV_%sC.lib" $corner [string map {. p} [format %.2f [dict get $r supply_v]]] \
        [string map {- m} [dict get $r temp_c]]]
}

# Judges the Liberty file PATH at CORNER against the entries the specification names for CELLS: the
# library's thresholds (judge_library), each of CELLS once (a cell group that is neither one of CELLS nor
# a cell of the spec's pins table is extra), and the entries of each cell found once (judge_entries). Its
# rows go to resim::rows with every other row of the run. Returns a dict: rows (this file's rows), judged
# (the entries judged in it), cells {cell {EXP L} ...} for the cells found once (EXP: resim::expected;
# L: the entries present once). A file that cannot be read is an error.
proc resim::judge_file {path corner cells} {
    variable rows; variable entries_judged
    set row0 [llength $rows]; set judged0 $entries_judged
    set ftag "[file tail $path] $corner"
    lassign [library $path] - body
    judge_library $ftag $body
    set found [cell_groups $body]
    set counts {}
    foreach {name -} $found { dict incr counts $name }
    set known [spec::cells]
    dict for {name n} $counts {
        if {$name ni $cells && $name ni $known} { fail_row "$ftag entry cell $name: extra (neither a cell judged here nor one of the spec's pins table)" }
    }
    set judged_cells {}
    foreach cell $cells {
        set exp [expected $cell]
        set n [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        if {$n != 1} {
            fail_row "$cell $corner entry cell $cell: [expr {$n ? "given $n times" : "missing"}] in [file tail $path] (the specification names it once)"
            continue
        }
        dict set judged_cells $cell [list $exp [judge_entries "$cell $corner" $cell [dict get $found $cell] $exp]]
    }
    return [dict create rows [lrange $rows $row0 end] judged [expr {$entries_judged - $judged0}] cells $judged_cells]
}

# Runs flow/resim.tcl in a child tclsh for a gate (views, kitcompare), printing its progress lines
# ("resim: ...") as they come. O: the gate's options; its -root and -build, and -spec when given, are
# passed on, then ARGS. Returns a dict: code (the exit code), out (the whole output), last (its last line,
# the verdict), pass (1 when it exited 0 with "RESIM: pass"), fails (its FAIL rows).
proc resim::run {o args} {
    set root [dict get $o root]
    set pass_on [list -root $root -build [dict get $o build]]
    if {[dict exists $o spec]} { lappend pass_on -spec [dict get $o spec] }
    set ch [open |[list [info nameofexecutable] [file join $root flow resim.tcl] {*}$pass_on {*}$args 2>@1] r]
    set out ""
    while {[gets $ch line] >= 0} {
        append out $line \n
        if {[string match "resim: *" $line]} { puts $line; flush stdout }
    }
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set last [lindex [split [string trim $out] \n] end]
    return [dict create code $code out $out last $last pass [expr {$code == 0 && [string match "RESIM: pass*" $last]}] \
        fails [lsearch -all -inline -glob [split $out \n] "FAIL *"]]
}

proc resim::main {argv} {
    variable entries_only
    set o [opts $argv]
    set build [dict get $o build]
    set root [dict get $o root]
    set entries_only [expr {[dict exists $o entries-only] && [dict get $o entries-only]}]
    set all_cells [spec::cells]     ;# an empty pins table is an error
    set all_corners [spec::corners] ;# so is an empty corners table
    set cells [expr {[dict get $o cell] eq "" ? $all_cells : [list [dict get $o cell]]}]
    set corners [expr {[dict exists $o corner] ? [list [dict get $o corner]] : $all_corners}]
    foreach c $corners { if {$c ni $all_corners} { error "corner '$c' is not in the spec's corners table ([join $all_corners {, }])" } }
    foreach c $cells { expected $c }
    if {[dict exists $o lib] && [llength $corners] != 1} { error "-lib needs -corner" }
    if {[dict exists $o netlist] && [llength $cells] != 1} { error "-netlist needs -cell" }
    set jobs [expr {[dict exists $o jobs] ? [dict get $o jobs] : ([info exists ::env(JOBS)] && $::env(JOBS) ne "" ? $::env(JOBS) : 2)}]
    foreach corner $corners {
        set lib [expr {[dict exists $o lib] ? [file normalize [dict get $o lib]] : [file join $root lib [lib_name $corner]]}]
        set judged [judge_file $lib $corner $cells]
        if {$entries_only} continue
        dict for {cell el} [dict get $judged cells] {
            lassign $el exp L
            set kind [expr {[dict get $exp spec kind] eq "kit" ? "kit" : "cells"}]
            set nl [expr {[dict exists $o netlist] ? [file normalize [dict get $o netlist]] : [file join $build $kind $cell $cell.pex.spice]}]
            if {![file exists $nl]} { error "no extracted netlist $nl (run tclsh flow/pex.tcl)" }
            progress "$cell $corner: judging [file tail $lib] against $nl"
            cell $cell $corner $exp $L $nl [file join $build resim $cell $corner] $jobs
        }
    }
    return [expr {$resim::bad == 0}]
}

# The verdict line of a run: CODE/RESULT from main.
proc resim::verdict {code result} {
    variable rows; variable bad; variable compared; variable entries_judged; variable entries_only
    if {$code} { return "RESIM: fail (error: $result)" }
    if {!$result} {
        set first [lindex [lsearch -all -inline -glob $rows "FAIL *"] 0]
        return "RESIM: fail, $bad of [llength $rows] rows failed (first: [string range $first 5 end])"
    }
    if {$entries_only} { return "RESIM: pass, entries only (nothing simulated): $entries_judged Liberty entries as the specification names them, none missing, repeated or extra" }
    return "RESIM: pass, $compared comparisons within their limits; $entries_judged Liberty entries, none missing, repeated or extra"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {resim::main $::argv} ok]
    set report ""
    catch {
        set o [resim::opts $::argv]
        set report [expr {[dict exists $o report] ? [dict get $o report] : [file join [dict get $o build] reports views resim.txt]}]
    }
    set text [join $resim::rows \n]
    if {$code} { append text "\nERROR $ok" }
    set verdict [resim::verdict $code $ok]
    if {$report ne ""} { resim::spit $report "$text\n$verdict\n" }
    puts $text
    puts $verdict
    exit [expr {[string match "RESIM: pass*" $verdict] ? 0 : 1}]
}
