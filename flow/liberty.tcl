# Liberty views (gate char, after flow/char.tcl): one library per corner of the spec's corners table,
# build/lib/etchmux_stdcell_<corner>_<supply>V_<temp>C.lib, written from build/char/*/CORNER/results.tcl
# with the kit's conventions (spec table liberty), then read by OpenSTA, which must print no warning and
# no error but one: "missing rise_transition." / "missing fall_transition." at a three_state_disable
# group, which the spec's form writes without transition tables (liberty::sta_check); for each
# three-state cell OpenSTA must show the arcs the spec names (report_lib_cell: the combinational arcs,
# tristate enable v -> Z1 and v -> Z0, tristate disable ^ -> 0Z and ^ -> 1Z). The procs below also read
# Liberty files (flow/verilog.tcl, flow/views.tcl and flow/kitcompare.tcl source this file for them).
# Before a library is written, each cell's results must hold the entries the spec and the cell's function
# name (char::check_entries). Each library written is then judged, as written, by the independent
# re-simulation's check of the entries (resim::judge_file, flow/resim.tcl): the library's thresholds,
# every cell of the spec's pins table once and, for each, every leakage state and cell_leakage_power, each
# input's capacitance figures, the function and every timing group of the kit's form with its sense and
# four tables, each once and nothing else; a library that fails is removed. An empty pins, corners or
# liberty table fails the gate.
#   tclsh flow/liberty.tcl ?-cell C? ?-corner C? ?-build DIR? ?-scratch DIR? ?-netlist-any 1?
#     -cell C, -corner C   these cells or this corner only
#     -netlist-any 1   accept results made from a netlist given to flow/char.tcl (development only; the
#                      Liberty's comment names it); without it only extracted netlists are accepted
#     Each of these three narrows the check: the run needs a scratch folder (-scratch DIR, or a -build
#     other than the repository's build/); it reads the characterization results from DIR/char, writes
#     the libraries to DIR/lib and the verdict to DIR/results/char.*, never under build/. Without one it
#     stops with exit 2 and writes nothing (flow/gate.tcl).
#
#   liberty::parse TEXT        -> tree: a list of nodes {group NAME ARGS CHILDREN} | {simple NAME VALUE}
#                                 | {complex NAME ARGS}; quotes are removed from values and arguments
#   liberty::read PATH         -> tree of a whole file;  liberty::cell_text TEXT CELL -> one cell's group text
#   liberty::groups NODES TYPE -> the child groups of that type;  liberty::attr NODE NAME -> simple value
#   liberty::numbers STRINGS   -> the numbers of complex-attribute arguments ("0.1, 0.2" ...)
#   liberty::write CORNER RESULTS AREAS SOURCE ?NAME?  -> the text of one library (NAME: the library's
#                                 name, default liberty::library_name CORNER)
#   liberty::sta_check PATH CELLS DIR -> OpenSTA's output when it reads PATH cleanly and shows every
#                                 three-state cell's arcs; an error otherwise
namespace eval liberty {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $liberty::root flow charlib.tcl]
# The independent re-simulation's check of the entries (resim::judge_file) judges what main writes.
source [file join $liberty::root flow resim.tcl]

# ---- reading ----

proc liberty::parse {text} {
    # Comments out, line continuations joined; then tokens: strings, words, punctuation.
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\r?\n} $text " " text
    set tokens [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
    set n [llength $tokens]
    set i 0
    # Stack of open groups: each {name args children}.
    set stack [list [list "" {} {}]]
    while {$i < $n} {
        set t [lindex $tokens $i]
        if {$t eq "\}"} {
            if {[llength $stack] < 2} { error "liberty: '\}' with no open group (token $i)" }
            lassign [lindex $stack end] gname gargs gchildren
            set stack [lrange $stack 0 end-1]
            set top [lindex $stack end]
            lset top 2 [concat [lindex $top 2] [list [list group $gname $gargs $gchildren]]]
            lset stack end $top
            incr i
            if {[lindex $tokens $i] eq ";"} { incr i }
            continue
        }
        if {[regexp {^[(){}:;,]$} $t]} { error "liberty: unexpected '$t' (token $i, after '[lrange $tokens [expr {max(0,$i-6)}] [expr {$i-1}]]')" }
        set name $t
        set next [lindex $tokens [expr {$i + 1}]]
        if {$next eq ":"} {
            set j [expr {$i + 2}]
            set vals {}
            while {$j < $n && [lindex $tokens $j] ni {";" "\}"}} { lappend vals [unquote [lindex $tokens $j]]; incr j }
            if {[lindex $tokens $j] ne ";"} { error "liberty: attribute '$name' is not closed by ';'" }
            if {[llength $vals] != 1} { error "liberty: attribute '$name' has [llength $vals] values" }
            set node [list simple $name [lindex $vals 0]]
            set i [expr {$j + 1}]
        } elseif {$next eq "("} {
            set j [expr {$i + 2}]
            set args {}; set cur ""; set have 0
            while {$j < $n && [lindex $tokens $j] ne ")"} {
                set a [lindex $tokens $j]
                if {$a eq ","} { lappend args $cur; set cur ""; set have 0 } else {
                    if {[regexp {^[(){}:;]$} $a]} { error "liberty: unexpected '$a' in the arguments of '$name'" }
                    set cur [expr {$have ? "$cur [unquote $a]" : [unquote $a]}]; set have 1
                }
                incr j
            }
            if {$j >= $n} { error "liberty: arguments of '$name' are not closed" }
            if {$have} { lappend args $cur }
            incr j
            if {[lindex $tokens $j] eq "\{"} {
                lappend stack [list $name $args {}]
                set i [expr {$j + 1}]
                continue
            }
            if {[lindex $tokens $j] ne ";"} { error "liberty: '$name (...)' is followed by '[lindex $tokens $j]', not ';' or '\{'" }
            set node [list complex $name $args]
            set i [expr {$j + 1}]
        } else {
            error "liberty: '$name' is followed by '$next', not ':' or '('"
        }
        set top [lindex $stack end]
        lset top 2 [concat [lindex $top 2] [list $node]]
        lset stack end $top
    }
    if {[llength $stack] != 1} { error "liberty: [expr {[llength $stack] - 1}] group(s) not closed (truncated file?)" }
    return [lindex $stack 0 2]
}

proc liberty::unquote {t} {
    if {[string index $t 0] eq "\"" && [string index $t end] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

proc liberty::read {path} {
    if {![file readable $path]} { error "cannot read Liberty $path" }
    set fh [open $path]; set t [::read $fh]; close $fh
    if {[catch {parse $t} tree]} { error "$path: $tree" }
    return $tree
}

# The text of "cell (CELL) { ... }" in a library's text (to read one cell of a large file).
proc liberty::cell_text {text cell} {
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)\\s*\\\{" $text where]} { error "no cell $cell" }
    set start [lindex $where 0]
    set depth 0
    foreach b [regexp -all -inline -indices {[{}]} [string range $text [lindex $where 1] end]] {
        set pos [expr {[lindex $b 0] + [lindex $where 1]}]
        if {[string index $text $pos] eq "\{"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $text $start $pos] }
    }
    error "cell $cell is not closed"
}

proc liberty::groups {nodes type {arg ""}} {
    set out {}
    foreach n $nodes {
        if {[lindex $n 0] eq "group" && [lindex $n 1] eq $type && ($arg eq "" || [lindex $n 2 0] eq $arg)} { lappend out $n }
    }
    return $out
}
proc liberty::children {group} { return [lindex $group 3] }
proc liberty::attr {group name {default "\u0000"}} {
    foreach n [children $group] {
        if {[lindex $n 0] eq "simple" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    if {$default ne "\u0000"} { return $default }
    error "no attribute '$name' in [lindex $group 1] ([lindex $group 2])"
}
proc liberty::complex {group name} {
    foreach n [children $group] {
        if {[lindex $n 0] eq "complex" && [lindex $n 1] eq $name} { return [lindex $n 2] }
    }
    error "no '$name' in [lindex $group 1] ([lindex $group 2])"
}
proc liberty::numbers {strings} {
    set out {}
    foreach s $strings {
        foreach w [split $s ", "] {
            if {$w eq ""} continue
            if {![string is double -strict $w]} { error "liberty: '$w' is not a number" }
            lappend out $w
        }
    }
    return $out
}
# A table group -> {index_1 {..} index_2 {..} values {{row} ...}}
proc liberty::table {group} {
    set i1 [numbers [complex $group index_1]]
    set i2 [numbers [complex $group index_2]]
    set rows {}
    foreach r [complex $group values] { lappend rows [numbers [list $r]] }
    if {[llength $rows] != [llength $i1]} { error "table [lindex $group 1]: [llength $rows] rows for [llength $i1] index_1 entries" }
    foreach r $rows { if {[llength $r] != [llength $i2]} { error "table [lindex $group 1]: a row of [llength $r] for [llength $i2] index_2 entries" } }
    return [dict create index_1 $i1 index_2 $i2 values $rows]
}

# ---- functions: the spec's expression (Verilog/Tcl operators) <-> Liberty syntax ----

# "S ? A1 : A0" -> "(!S*A0)+(S*A1)" (the kit's form); otherwise & -> *, | -> +.
proc liberty::function_of {expr} {
    if {[regexp {^\s*(\w+)\s*\?\s*(\w+)\s*:\s*(\w+)\s*$} $expr -> c a b]} { return "(!$c*$b)+($c*$a)" }
    return [string map {& * | + ~ !} [string map {&& & || |} $expr]]
}
# A Liberty function's value in STATE {pin 0|1 ...}.
proc liberty::eval_function {func state} {
    set e [string map {* && + || ' ""} $func]
    regsub -all {([A-Za-z_]\w*)} $e {[dict get $state \1]} e
    return [expr [subst $e] ? 1 : 0]
}

# ---- writing ----

proc liberty::num {x} { return [format %.6g $x] }
proc liberty::row_text {values} { return [join [lmap v $values {num $v}] ", "] }

proc liberty::library_name {corner} {
    return "etchmux_stdcell_[dict get [char::corner_info $corner] suffix]"
}

proc liberty::template_name {drive} { return "TIMING_DELAY_7x7ds$drive" }

# Kit-style `when` of a timing group: "(!A0 * A1)"; and its sdf_cond: "A0 == 1'b0 && A1 == 1'b1".
proc liberty::timing_when {state} {
    return "([join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] { * }])"
}
proc liberty::sdf_cond {state} {
    return [join [lmap {p v} $state {string cat "$p == 1'b$v"}] { && }]
}

proc liberty::table_text {indent kind template idx1 idx2 rows} {
    set p [string repeat " " $indent]
    set out "$p$kind ($template) \{\n"
    append out "$p  index_1 (\"[row_text $idx1]\");\n"
    append out "$p  index_2 (\"[row_text $idx2]\");\n"
    append out "$p  values ( \\\n"
    set lines {}
    foreach r $rows { lappend lines "$p    \"[row_text $r]\"" }
    append out "[join $lines ", \\\n"] \\\n$p  );\n"
    append out "$p\}\n"
    return $out
}

# One timing group; TYPE its timing_type, KINDS the tables it holds, in order.
proc liberty::timing_text {pin sense when_state tables template idx1 idx2 {type combinational} {kinds {cell_rise rise_transition cell_fall fall_transition}}} {
    set out "      timing () \{\n"
    append out "        related_pin : \"$pin\";\n"
    if {$when_state ne ""} { append out "        sdf_cond : \"[sdf_cond $when_state]\";\n" }
    append out "        timing_sense : $sense;\n"
    append out "        timing_type : $type;\n"
    if {$when_state ne ""} { append out "        when : \"[timing_when $when_state]\";\n" }
    foreach kind $kinds {
        append out [table_text 8 $kind $template $idx1 $idx2 [dict get $tables $kind]]
    }
    append out "      \}\n"
    return $out
}

# The three-state groups of a three-state cell's results (spec table liberty, three_state_arcs): one
# three_state_enable group (cell_rise Z->1, rise_transition, cell_fall Z->0, fall_transition) and one
# three_state_disable group (cell_rise 0->Z, cell_fall 1->Z), no `when`; each table the entry-wise
# greatest over the arcs (states of the other inputs) that give it. A list of {pin sense type kinds
# tables}; an error when a table has no arc to come from or the arcs of one group differ in pin or sense.
proc liberty::three_state_groups {r} {
    set out {}
    foreach {kind type kinds} {
        enable three_state_enable {cell_rise rise_transition cell_fall fall_transition}
        disable three_state_disable {cell_rise cell_fall}
    } {
        set arcs [lmap a [dict get $r three_state_arcs] {expr {[dict get $a kind] eq $kind ? $a : [continue]}}]
        if {![llength $arcs]} { error "[dict get $r cell]: no $kind arc in the results" }
        set pins [lsort -unique [lmap a $arcs {dict get $a pin}]]
        set senses [lsort -unique [lmap a $arcs {dict get $a sense}]]
        if {[llength $pins] != 1 || [llength $senses] != 1} { error "[dict get $r cell]: $kind arcs from [join $pins {, }] with senses [join $senses {, }]: one pin and one sense wanted" }
        set tables {}
        foreach k $kinds {
            set from [lmap a $arcs {expr {[dict exists $a tables $k] ? [dict get $a tables $k] : [continue]}}]
            if {![llength $from]} { error "[dict get $r cell]: no $kind arc gives $k" }
            dict set tables $k [char::table_max $from]
        }
        lappend out [dict create pin [lindex $pins 0] sense [lindex $senses 0] type $type kinds $kinds tables $tables]
    }
    return $out
}

# The timing groups of one input pin. One sense over every state: one group with, entry by entry, the
# greatest value over the states. Senses that differ by state (S of a mux): the kit's form, one group
# per state with its `when` (positive ones first), and between them a non_unate group with no `when`
# holding, entry by entry, the greatest value over every state.
# The groups as a list of {pin sense state tables} (state "" for no `when`), in the written order.
proc liberty::timing_groups {pin arcs} {
    set senses [lsort -unique [lmap a $arcs {dict get $a sense}]]
    set worst {}
    foreach k {cell_rise rise_transition cell_fall fall_transition} {
        dict set worst $k [char::table_max [lmap a $arcs {dict get $a tables $k}]]
    }
    if {[llength $senses] == 1} {
        return [list [dict create pin $pin sense [lindex $senses 0] state "" tables $worst]]
    }
    set out {}
    foreach a $arcs { if {[dict get $a sense] eq "positive_unate"} { lappend out [dict create pin $pin sense positive_unate state [dict get $a state] tables [dict get $a tables]] } }
    lappend out [dict create pin $pin sense non_unate state "" tables $worst]
    foreach a $arcs { if {[dict get $a sense] eq "negative_unate"} { lappend out [dict create pin $pin sense negative_unate state [dict get $a state] tables [dict get $a tables]] } }
    return $out
}

proc liberty::pin_timing {pin arcs template idx1 idx2} {
    set out ""
    foreach g [timing_groups $pin $arcs] {
        append out [timing_text $pin [dict get $g sense] [dict get $g state] [dict get $g tables] $template $idx1 $idx2]
    }
    return $out
}

# The arcs of PIN in a results dict.
proc liberty::arcs_of_pin {results pin} {
    set arcs {}
    foreach a [dict get $results arcs] { if {[dict get $a pin] eq $pin} { lappend arcs $a } }
    if {![llength $arcs]} { error "[dict get $results cell]: no arc from $pin in the results" }
    return $arcs
}

proc liberty::cell_text_of {r area} {
    set cell [dict get $r cell]
    set info [char::cell_info $cell]
    set drive [dict get $info drive]
    set template [template_name $drive]
    set idx1 [dict get $r index_1]
    set idx2 [dict get $r index_2]
    set ls [dict get $r leakage_summary]
    regsub {_\d+$} $cell "" footprint
    set out "  cell ($cell) \{\n"
    append out "    area : [num $area];\n"
    append out "    cell_footprint : \"$footprint\";\n"
    append out "    cell_leakage_power : [num [dict get $ls mean]];\n"
    dict for {w v} [dict get $r leakage] {
        append out "    leakage_power () \{\n      value : [num $v];\n      when : \"$w\";\n    \}\n"
    }
    set output [dict get $info output]
    set func [function_of [dict get $info expr]]
    foreach s [char::states [dict get $info inputs]] {
        if {[eval_function $func $s] != [char::eval_function $info $s]} { error "$cell: Liberty function '$func' differs from '[dict get $info function]' in state $s" }
    }
    set ts [dict get $info three_state]
    append out "    pin ($output) \{\n"
    append out "      direction : output;\n"
    append out "      function : \"$func\";\n"
    if {$ts ne ""} { append out "      three_state : \"$ts\";\n" }
    append out "      min_capacitance : [num [lindex $idx2 0]];\n"
    append out "      max_capacitance : [num [spec::value liberty max_capacitance_pf_x$drive]];\n"
    foreach pin [dict get $info inputs] {
        if {$pin eq $ts} continue
        append out [pin_timing $pin [arcs_of_pin $r $pin] $template $idx1 $idx2]
    }
    if {$ts ne ""} {
        foreach g [three_state_groups $r] {
            append out [timing_text [dict get $g pin] [dict get $g sense] "" [dict get $g tables] $template $idx1 $idx2 \
                [dict get $g type] [dict get $g kinds]]
        }
    }
    append out "    \}\n"
    foreach pin [dict get $info inputs] {
        set c [dict get $r capacitance $pin]
        set rs [dict get $c rise_summary]; set fs [dict get $c fall_summary]
        append out "    pin ($pin) \{\n"
        append out "      direction : input;\n"
        append out "      max_transition : [num [spec::value liberty default_max_transition_ns]];\n"
        append out "      capacitance : [num [expr {([dict get $rs mean] + [dict get $fs mean]) / 2.0}]];\n"
        append out "      rise_capacitance : [num [dict get $rs mean]];\n"
        append out "      rise_capacitance_range ([num [dict get $rs min]], [num [dict get $rs max]]);\n"
        append out "      fall_capacitance : [num [dict get $fs mean]];\n"
        append out "      fall_capacitance_range ([num [dict get $fs min]], [num [dict get $fs max]]);\n"
        append out "    \}\n"
    }
    append out "  \}\n"
    return $out
}

# RESULTS: list of results dicts (one per cell, spec order); AREAS {cell um2}; SOURCE: what the
# netlists were (goes in the comment); NAME: the library's name (default: the project's for CORNER).
proc liberty::write {corner results areas source {name ""}} {
    if {![llength $results]} { error "no cell to write: a library with no cell is never written" }
    set ci [char::corner_info $corner]
    if {$name eq ""} { set name [library_name $corner] }
    set v [dict get $ci supply]; set t [dict get $ci temp]
    set units [dict create]
    foreach k {time_unit leakage_power_unit voltage_unit current_unit capacitive_load_unit} { dict set units $k [spec::value liberty $k] }
    if {![regexp {^(\d+)\s*(\w+)$} [dict get $units capacitive_load_unit] -> cv cu]} { error "spec liberty capacitive_load_unit '[dict get $units capacitive_load_unit]' is not 'N unit'" }
    set idx1 [spec::value liberty index_1_slew_ns]
    set dth [spec::value liberty delay_threshold_pct]
    set slo [spec::value liberty slew_lower_pct]
    set shi [spec::value liberty slew_upper_pct]
    set out "library ($name) \{\n"
    append out "  comment : \"etchmux-compare: flow/liberty.tcl from flow/char.tcl's results ($source; model section [dict get $ci section], [num $v] V, [num $t] C)\";\n"
    append out "  delay_model : table_lookup;\n"
    append out "  capacitive_load_unit ($cv,$cu);\n"
    append out "  current_unit : \"[dict get $units current_unit]\";\n"
    append out "  leakage_power_unit : \"[dict get $units leakage_power_unit]\";\n"
    append out "  pulling_resistance_unit : \"1kohm\";\n"
    append out "  time_unit : \"[dict get $units time_unit]\";\n"
    append out "  voltage_unit : \"[dict get $units voltage_unit]\";\n"
    append out "  default_cell_leakage_power : 0;\n"
    append out "  default_fanout_load : 1;\n"
    append out "  default_inout_pin_cap : 0.006;\n"
    append out "  default_input_pin_cap : 0.006;\n"
    append out "  default_leakage_power_density : 0;\n"
    append out "  default_max_capacitance : [num [spec::value liberty max_capacitance_pf_x1]];\n"
    append out "  default_max_transition : [num [spec::value liberty default_max_transition_ns]];\n"
    append out "  default_output_pin_cap : 0;\n"
    append out "  in_place_swap_mode : match_footprint;\n"
    foreach k {input_threshold_pct_fall input_threshold_pct_rise} { append out "  $k : $dth;\n" }
    # The kit writes process 1 at every corner: the model section, not this number, sets the process.
    append out "  nom_process : 1;\n"
    append out "  nom_temperature : [num $t];\n"
    append out "  nom_voltage : [num $v];\n"
    foreach k {output_threshold_pct_fall output_threshold_pct_rise} { append out "  $k : $dth;\n" }
    append out "  slew_derate_from_library : [spec::value liberty slew_derate_from_library];\n"
    foreach k {slew_lower_threshold_pct_fall slew_lower_threshold_pct_rise} { append out "  $k : $slo;\n" }
    foreach k {slew_upper_threshold_pct_fall slew_upper_threshold_pct_rise} { append out "  $k : $shi;\n" }
    append out "  operating_conditions ($name) \{\n    process : 1;\n    temperature : [num $t];\n    voltage : [num $v];\n  \}\n"
    append out "  default_operating_conditions : $name;\n"
    set drives [lsort -unique [lmap r $results {dict get [char::cell_info [dict get $r cell]] drive}]]
    foreach d $drives {
        append out "  lu_table_template ([template_name $d]) \{\n"
        append out "    variable_1 : input_net_transition;\n"
        append out "    variable_2 : total_output_net_capacitance;\n"
        append out "    index_1 (\"[row_text $idx1]\");\n"
        append out "    index_2 (\"[row_text [spec::value liberty index_2_load_pf_x$d]]\");\n"
        append out "  \}\n"
    }
    foreach r $results {
        set cell [dict get $r cell]
        if {[dict get $r corner] ne $corner} { error "$cell: results of corner [dict get $r corner], wanted $corner" }
        append out [cell_text_of $r [dict get $areas $cell]]
    }
    append out "\}\n"
    return $out
}

# ---- OpenSTA ----

# The lines of PATH that open a three_state_disable timing group ("timing () {" lines, counted from 1).
# The spec's form of that group holds no transition table (spec table liberty, three_state_arcs);
# OpenSTA's Liberty reader warns "missing rise_transition." / "missing fall_transition." (warning 1210)
# at the group's first line for every timing group of a delay type without one, three_state_disable
# included.
proc liberty::disable_group_lines {path} {
    set out {}
    set n 0; set at 0
    foreach line [split [char::read_text $path] \n] {
        incr n
        if {[regexp {^\s*timing\s*\(\s*\)\s*\{} $line]} { set at $n }
        if {$at && [regexp {^\s*timing_type\s*:\s*"?three_state_disable"?\s*;} $line]} { lappend out $at }
    }
    return $out
}

# The timing arcs OpenSTA's report_lib_cell prints for one cell (its "Timing arcs" section), as a list of
# "FROM -> TO: ROLE: EDGE" (e.g. "TE_B -> Z: tristate enable: v -> Z1"); an error when the section is
# missing or a line of it is not parsed.
proc liberty::sta_arcs {text cell} {
    if {![regexp "ARCS BEGIN $cell\n(.*?)ARCS END ${cell}(\n|$)" $text -> body]} { error "OpenSTA printed no report_lib_cell for $cell" }
    set lines [split $body \n]
    set at [lsearch -exact $lines "Timing arcs"]
    if {$at < 0} { error "OpenSTA's report_lib_cell of $cell has no 'Timing arcs' section: [join $lines { | }]" }
    set out {}
    set set ""; set role ""
    foreach line [lrange $lines [expr {$at + 1}] end] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^ (\S+) -> (\S+)$} $line -> from to]} { set set "$from -> $to"; set role ""; continue }
        if {$set ne "" && $role eq "" && [regexp {^  (\S.*\S|\S)$} $line -> r] && ![string match "* -> *" $r]} { set role $r; continue }
        if {$set ne "" && $role ne "" && [regexp {^  (\S+) -> (\S+)$} $line -> e1 e2]} { lappend out "$set: $role: $e1 -> $e2"; continue }
        error "OpenSTA's report_lib_cell of $cell: unparsed line '$line'"
    }
    return $out
}

# The arcs OpenSTA must show for a three-state cell, worked out from the spec (char::cell_info): from
# every input but the enable, its combinational arcs (char::arcs_of: negative_unate ^ -> v and v -> ^,
# positive_unate ^ -> ^ and v -> v); from the enable, "tristate enable" v -> Z1 and v -> Z0 and
# "tristate disable" ^ -> 0Z and ^ -> 1Z (the enable is active low: it falls to turn the output on).
proc liberty::three_state_sta_arcs {cell} {
    set info [char::cell_info $cell]
    set ts [dict get $info three_state]
    set o [dict get $info output]
    set out {}
    foreach pin [dict get $info inputs] {
        if {$pin eq $ts} continue
        foreach sense [lsort -unique [lmap a [char::arcs_of $info $pin] {dict get $a sense}]] {
            set edges [expr {$sense eq "positive_unate" ? {{^ -> ^} {v -> v}} : {{^ -> v} {v -> ^}}}]
            foreach e $edges { if {"$pin -> $o: combinational: $e" ni $out} { lappend out "$pin -> $o: combinational: $e" } }
        }
    }
    foreach e {{v -> Z1} {v -> Z0}} { lappend out "$ts -> $o: tristate enable: $e" }
    foreach e {{^ -> 0Z} {^ -> 1Z}} { lappend out "$ts -> $o: tristate disable: $e" }
    return $out
}

# Reads PATH with OpenSTA; returns its output when it read the library with no warning and no error
# and knows every cell in CELLS, and, for each three-state cell among them, shows exactly the arcs of
# liberty::three_state_sta_arcs (report_lib_cell); otherwise an error with the output, naming each arc
# missing or extra. The one warning allowed is OpenSTA's "missing rise_transition." / "missing
# fall_transition." (1210) at the first line of a three_state_disable group of PATH, which the spec's
# form leaves without transition tables (liberty::disable_group_lines); the output lists those lines.
proc liberty::sta_check {path cells workdir} {
    set sta [auto_execok sta]
    if {$sta eq ""} { error "tool 'sta' (OpenSTA) is not on PATH" }
    file mkdir $workdir
    set ts_cells {}
    foreach c $cells { if {[dict get [char::cell_info $c] three_state] ne ""} { lappend ts_cells $c } }
    set script [file join $workdir sta_read_[file rootname [file tail $path]].tcl]
    set fh [open $script w]
    puts $fh "read_liberty [list [file normalize $path]]"
    foreach c $cells { puts $fh "puts \"CELL $c \[llength \[get_lib_cells -quiet */$c\]\]\"" }
    foreach c $ts_cells { puts $fh "puts \"ARCS BEGIN $c\"; report_lib_cell [list $c]; puts \"ARCS END $c\"" }
    puts $fh "exit"
    close $fh
    set code [catch {exec -ignorestderr {*}$sta -no_init -no_splash -exit $script 2>@1} out]
    set allowed {}
    if {[file readable $path]} { set allowed [disable_group_lines $path] }
    set bad {}
    foreach line [split $out \n] {
        if {![regexp -nocase {warning|error} $line]} continue
        if {[regexp {^Warning 1210: (.*) line (\d+), missing (rise|fall)_transition\.$} $line -> f n] && \
                [file normalize $f] eq [file normalize $path] && $n in $allowed} continue
        lappend bad $line
    }
    if {$code || [llength $bad]} { error "OpenSTA on $path: [expr {$code ? "exit status non-zero; " : ""}][join [lrange [split $out \n] 0 20] { | }]" }
    foreach c $cells {
        if {![regexp "CELL $c (\\d+)" $out -> k] || $k < 1} { error "OpenSTA read $path but does not know cell $c: $out" }
    }
    set problems {}
    foreach c $ts_cells {
        set got [sta_arcs $out $c]
        set want [three_state_sta_arcs $c]
        foreach a $want { if {$a ni $got} { lappend problems "$c: arc $a missing" } }
        foreach a $got { if {$a ni $want} { lappend problems "$c: arc $a extra" } }
    }
    if {[llength $problems]} { error "OpenSTA on $path does not show the three-state cells' arcs as the specification names them: [join $problems {; }]" }
    return $out
}

# ---- command line ----

proc liberty::main {argv} {
    set o [gate::opts $argv {corner netlist-any}]
    set build [dict get $o build]
    # A narrowed run reads and writes beside its verdict, under its scratch folder.
    set work [file dirname [gate::results]]
    set any [expr {[dict exists $o netlist-any] && [dict get $o netlist-any]}]
    set cells [gate::cells $o]
    set all_corners [gate::corners]
    set corners $all_corners
    if {[dict exists $o corner]} {
        if {[dict get $o corner] ni $all_corners} {
            gate::usage_stop "unknown corner [dict get $o corner]: the specification's corners table has [join $all_corners {, }]"
        }
        set corners [list [dict get $o corner]]
    }
    set written {}
    set entries 0
    foreach corner $corners {
        set results {}
        set areas {}
        set sources {}
        foreach cell $cells {
            set r [char::read_results $work $cell $corner]
            set src [dict get $r netlist source]
            if {$src ne "extracted" && !$any} {
                error "$cell at $corner was characterized from a given netlist ([dict get $r netlist path]), not the extracted one: run tclsh flow/char.tcl"
            }
            char::check_entries $r
            lappend sources "$cell: [string map [list $::liberty::root/ ""] [dict get $r netlist path]]"
            lappend results $r
            dict set areas $cell [char::lef_area [file join $build cells $cell $cell.lef] $cell]
        }
        set path [file join $work lib [library_name $corner].lib]
        char::write_text $path [write $corner $results $areas "netlists [join $sources {, }]"]
        # The file as written, against the entries the specification names (resim::judge_file); one that
        # is not is removed.
        if {[catch {resim::judge_file $path $corner $cells} judged]} { file delete $path; error "[file tail $path] as written: $judged" }
        set fails [lsearch -all -inline -glob [dict get $judged rows] "FAIL *"]
        if {[llength $fails]} {
            file delete $path
            error "[file tail $path] as written: [llength $fails] entries not as the specification names them: [join [lrange $fails 0 5] { | }]"
        }
        incr entries [dict get $judged judged]
        set out [sta_check $path $cells [file join $work char sta]]
        set n [regexp -all -line {^Warning 1210: } $out]
        puts "wrote $path; OpenSTA read it with no warning or error[expr {$n ? " but the $n missing transition tables of the three_state_disable groups, which the spec's form leaves out" : ""}], and shows every three-state arc"
        lappend written [file tail $path]
    }
    puts "liberty: [llength $written] libraries of [llength $cells] cell(s), $entries entries judged, each as the specification names it"
    return $written
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $liberty::root flow gate.tcl]
    # This script is the char gate's second step: gate::cells and gate::corners fail that gate.
    set gate::current char
    if {[catch {liberty::main $::argv} msg]} { gate::fail char "liberty: $msg" }
    gate::pass char "Liberty written and read by OpenSTA with no warning or error (beyond the missing transition tables of three_state_disable groups, which the spec's form leaves out), every three-state arc shown: [join $msg {, }]"
}
