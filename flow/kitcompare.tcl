# Kit comparison (gate kitcompare): the same benches (flow/char.tcl) on each kit cell of the spec's
# kit_cells table (status built) and on the project cells beside it, at every corner, side by side in
# build/reports/comparison.md: the cells and their functions, the leakage ranking of every cell as
# measured (study.ranking, below), then for each kit cell and each project cell it is set beside: area,
# leakage per state with its min, mean and max, input capacitances, delays at a few table points, for a
# three-state cell the four enable and disable edges; and the kit's own Liberty beside the simulated kit
# cell, with the ratio, and a plain list of what the kit's Liberty leaves out of the states and timing
# tables the specification names.
# The kit_cells table's column beside names one or more project cells, space-separated: each must be a
# cell of the pins table, all of one row with the same ports, function and three_state
# (spec::beside_cells, char::cell_info and flow/resim.tcl check it). A kit cell takes their ports and
# three_state, and its function from its own function column (`same`: theirs; sg13g2_ebufn_2, a
# tri-state buffer, has Z = A beside the tri-state inverter): spec::cell_row and spec::cell_function. A kit
# cell is characterized and re-simulated once per corner, however many cells it is set beside.
# Rows of a pair: the states of the project cell (the specification's liberty rows leakage and
# leakage_three_state: a three-state cell's enabled states once, with the value it drives, its disabled
# states twice, the output held at 0 and at 1 by the bus); beside each, the kit cell's state of the same
# inputs (disabled: the same bus value; enabled: the value the kit cell drives, which differs where the
# functions differ). The kit's Liberty figure of that state: its `when` naming the same pins and values,
# or naming the inputs alone (an enabled state: the output is the function's value; a disabled state: the
# bus's value is not named, and the report says so), or left out.
# The kit's Liberty tables are read at the point the project's tables give: the same input slew, and the
# same load outside the cell. The kit's Liberty gives a three-state cell's tables at the total net
# capacitance, its output pin's own rise_capacitance (rise tables) or fall_capacitance (fall tables)
# added to the load, and its x2 cells' first load is 0.001 pF (the specification's 0.002 pF): its
# figure is read at the load plus that pin capacitance, linear in each index between its table points
# (exact on a table point; the kit's sg13g2_mux2_1 tables are read on their points).
# The ranking: every project cell of the pins table and every built kit cell set beside one of them, in
# groups of one function (the same ports, function text and three_state input), ranked by leakage at each
# corner by the least state, the mean over the states and the greatest state, lowest first, as measured;
# ties (equal figures as printed, 0.01 pW) share a rank. For each cell it gives the area, the leakage per
# state, each input's delay to the output (cell_rise, cell_fall of its timing groups without `when`: the
# combinational group, and from a three_state input its enable and disable groups) at the table points
# of kc::points, and the input capacitances. A ranking that names fewer or other cells than the
# specification does (the cells of the pins table judged, and their built kit cells) fails the gate.
# Every figure printed is read from Liberty text with one reader (kc::liberty_figures): a project cell's
# from the cell group flow/liberty.tcl's writer makes of its characterization results (the text it
# writes to build/lib), a kit cell's simulated figures from its kit Liberty file (below), the kit's own
# from the kit's Liberty.
# The kit cell's simulated figures are written as a Liberty file per corner with flow/liberty.tcl's
# writer (build/reports/kit/K_<corner suffix>.lib), judged by the independent re-simulation
# (tclsh flow/resim.tcl -cell K -lib that file -netlist build/kit/K/K.pex.spice; its report
# build/reports/kit/resim_K_<corner>.txt): every entry the specification names for the kit cell (each
# leakage state, each input's capacitance figures, every timing group with its sense and tables), each
# once and nothing else, within the re-simulation's limits. Before it is written, the kit cell's results
# must hold the entries the spec and the function name (char::check_entries, as flow/liberty.tcl checks
# the project cells'). The report prints the kit cell's figures read back from that file: the figures
# printed are the figures judged.
#   tclsh flow/kitcompare.tcl ?-cell C? ?-corner K? ?-jobs N? ?-build DIR? ?-scratch DIR? ?-spec FILE? ?-update?
#     Runs tclsh flow/char.tcl -kit K for a kit cell whose results are missing or stale (made from another
#     netlist, benches or flow/charlib.tcl), printing its progress as it runs; the project cells' results
#     come from the char stage.
#     -cell C   only project cell C and the kit cells set beside it
#     -corner K only corner K of the spec's corners table (an unknown corner stops the run: exit 2, no
#               result): the report, the rankings and the re-simulation runs of that corner alone
#     -spec F   another specification file (passed to flow/char.tcl and flow/resim.tcl too)
#               -cell, -corner and -spec narrow the check: the verdict and the comparison report go under
#               -scratch DIR
#     -jobs N   passed to flow/char.tcl and flow/resim.tcl (ngspice processes at once)
#     -update   also copies the report to docs/comparison.md (the committed copy), on a pass only; with
#               -cell or -corner it stops at once (exit 2, no result): the committed report covers every
#               kit cell at every corner
# Fails on an empty pins or corners table, a kit_cells table with no built row (or a built row beside
# no cell judged), a built row beside a cell the pins table does not list or beside no cell, a kit cell
# with two built rows, beside cells whose ports, function or three_state differ, a missing or stale
# result, kit results made from a netlist other than the extracted one, a missing kit netlist, a kit
# Liberty whose function or three_state is not the specification's, a kit Liberty figure the report
# needs and cannot read (a figure the kit's Liberty leaves out is reported as left out, not failed), a
# kit cell the spec does not name, fewer re-simulation runs than kit cells x corners, a re-simulation
# that does not pass (the report is written all the same when it can be), or a ranking that does not
# name every cell the specification names.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] resim.tcl]

namespace eval kc {
    # Table points shown for delays (0-based index_1, index_2).
    variable points {{0 0} {3 3} {6 6}}
    # The four edges of a three-state output: the group's kind, its table, the edge's name.
    variable three_state_edges {
        enable cell_rise "enable Z->1"
        enable cell_fall "enable Z->0"
        disable cell_rise "disable 0->Z"
        disable cell_fall "disable 1->Z"
    }
    # The tables of a timing group of each kind in the project's form (the spec's liberty row
    # three_state_arcs: a disable group has no transition tables).
    variable kind_tables {
        combinational {cell_rise rise_transition cell_fall fall_transition}
        enable {cell_rise rise_transition cell_fall fall_transition}
        disable {cell_rise cell_fall}
    }
}

proc kc::f {fmt x} { return [format $fmt $x] }

# Ranks of {cell value ...}, lowest value first -> list of {rank cell value}. Equal values share a rank
# and the next rank counts every cell before it (1, 1, 3); cells of one rank in name order.
proc kc::ranks {values} {
    set pairs {}
    dict for {c v} $values { lappend pairs [list $c $v] }
    # lsort is stable: the sort by name orders the cells within a tie.
    set sorted [lsort -real -index 1 [lsort -index 0 $pairs]]
    set out {}
    set i 0
    foreach p $sorted {
        lassign $p c v
        incr i
        if {$i == 1 || $v != $prev} { set rank $i }
        lappend out [list $rank $c $v]
        set prev $v
    }
    return $out
}

# The leakage rankings of {cell {state value ...} ...}: dict min, mean and max, each the ranks (kc::ranks)
# of the cells' least state, mean over the states and greatest state. With FMT the figures are ranked as
# [format FMT] prints them (the report's rounding), so that ties are the ties a reader sees.
proc kc::leakage_ranking {per_cell {fmt ""}} {
    if {![dict size $per_cell]} { error "leakage ranking: no cell" }
    set by {min {} mean {} max {}}
    dict for {cell per_state} $per_cell {
        set s [char::leakage_summary $per_state]
        foreach k {min mean max} {
            set v [dict get $s $k]
            if {$fmt ne ""} { set v [format $fmt $v] }
            dict set by $k $cell $v
        }
    }
    set out {}
    foreach k {min mean max} { dict set out $k [ranks [dict get $by $k]] }
    return $out
}

# The built rows of the kit_cells table: dict kit -> its beside cells (spec::beside_cells checks them),
# in the table's order; a kit cell with two built rows is an error.
proc kc::kit_rows {} {
    set rows [spec::table kit_cells]
    if {![llength $rows]} { error "the spec's kit_cells table lists no kit cell" }
    set out {}
    foreach r $rows {
        if {[dict get $r status] ne "built"} continue
        set kit [dict get $r kit_cell]
        if {[dict exists $out $kit]} { error "kit cell $kit has more than one built row in the spec's kit_cells table" }
        dict set out $kit [spec::beside_cells $kit [dict get $r beside]]
    }
    return $out
}

# ---- the specification's view of a cell ----

# A cell of the pins table or a kit cell of the kit_cells table (spec::cell_row, spec::cell_function):
# dict output inputs expr three_state ports function kind.
proc kc::spec_of {cell} {
    set row [spec::cell_row $cell]
    return [dict merge [spec::cell_function $cell] \
        [dict create ports [dict get $row ports] function [dict get $row function] kind [dict get $row kind]]]
}

# The function as the report names it: "Z = !A, high impedance while TE_B = 1" or "X = S ? A1 : A0".
proc kc::function_text {sp} {
    set t [dict get $sp function]
    if {[dict get $sp three_state] ne ""} { append t ", high impedance while [dict get $sp three_state] = 1" }
    return $t
}

# The output as a `when` term: Z or !Z.
# The leakage states the specification names for a cell (liberty rows leakage and leakage_three_state),
# in its order, as the characterizer lists them (char::leakage_states): list of dicts {inputs STATE z Z
# enabled 0|1 when TEXT}; for a three-state cell z is the value the cell drives (enabled) or the bus's
# (disabled); a cell with no three_state input: z "" and enabled 1.
proc kc::leakage_rows {sp} {
    lmap r [char::leakage_states $sp] {
        set s [dict get $r state]
        set on [expr {[dict get $r bus] eq ""}]
        set z [expr {[dict get $sp three_state] eq "" ? "" : ($on ? [char::eval_function $sp $s] : [dict get $r bus])}]
        dict create inputs $s z $z enabled $on when [dict get $r when]
    }
}

# The rows of a pair: for each state of the project cell SP, the kit cell SK's state of the same inputs:
# disabled, with the same bus value; enabled, with the value SK drives. -> list of {project-row kit-row}.
proc kc::pair_rows {sp sk} {
    set krows [leakage_rows $sk]
    set out {}
    foreach pr [leakage_rows $sp] {
        set hit {}
        foreach kr $krows {
            if {[dict get $kr inputs] ne [dict get $pr inputs]} continue
            if {![dict get $pr enabled] && [dict get $kr z] ne [dict get $pr z]} continue
            lappend hit $kr
        }
        if {[llength $hit] != 1} { error "[llength $hit] states of [dict get $sk cell] stand beside [dict get $pr when] of [dict get $sp cell], want 1" }
        lappend out [list $pr [lindex $hit 0]]
    }
    return $out
}

# A `when` text ("!A&TE_B&Z", "(!A0 * A1)") -> dict pin -> 0|1; an error when a term is not [!]NAME or
# names a pin twice.
proc kc::when_values {text} {
    set out {}
    foreach t [split [string map {( "" ) "" " " ""} $text] "*&"] {
        if {![regexp {^(!?)(\w+)$} $t -> neg p] || [dict exists $out $p]} { error "when '$text': unparsed term '$t'" }
        dict set out $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $out
}
proc kc::same_values {a b} {
    if {[dict size $a] != [dict size $b]} { return 0 }
    dict for {p v} $a { if {![dict exists $b $p] || [dict get $b $p] != $v} { return 0 } }
    return 1
}

# The kit Liberty's figure for the kit cell's state KR ({when value ...} LEAK): dict how, when, value.
# how: given (its `when` names the same pins and values), implied (an enabled state whose `when` names
# the inputs alone: the output is the function's value), unnamed (a disabled state whose `when` names the
# inputs alone: the bus's value is not named) or missing (when "" value "").
proc kc::kit_state {leak kr} {
    set want [dict get $kr inputs]
    set z [dict get $kr z]
    set full $want
    if {$z ne ""} { lappend full __output $z }
    set out [dict create how missing when "" value ""]
    dict for {w v} $leak {
        set wv [when_values $w]
        # The output's name: any pin of the `when` that is not an input.
        set norm {}
        dict for {p x} $wv { if {[dict exists $want $p]} { dict set norm $p $x } else { dict set norm __output $x } }
        if {[dict size $norm] != [dict size $wv]} continue
        if {[same_values $norm $full]} { return [dict create how given when $w value $v] }
        if {$z ne "" && [same_values $norm $want]} {
            set out [dict create how [expr {[dict get $kr enabled] ? "implied" : "unnamed"}] when $w value $v]
        }
    }
    return $out
}

# ---- reading figures from Liberty ----

# The kit Liberty's cell group, parsed from its file.
proc kc::kit_cell {corner cell} {
    set ci [char::corner_info $corner]
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $ci kit_liberty]]
    set fh [open $path]; set text [read $fh]; close $fh
    return [lindex [liberty::parse [liberty::cell_text $text $cell]] 0]
}

# The kind of a timing group from its timing_type: combinational (also when not given), enable
# (three_state_enable, _rise, _fall), disable (three_state_disable, _rise, _fall), else the type itself.
proc kc::group_kind {type} {
    if {$type eq "combinational"} { return combinational }
    if {[string match three_state_enable* $type]} { return enable }
    if {[string match three_state_disable* $type]} { return disable }
    return $type
}

# The figures of a Liberty cell group CG, whoever wrote it (the project's writer or the kit): dict
#   leakage          {when value ...} in the file's order (spaces removed from `when`)
#   leakage_summary  least and greatest over those states (with their states), mean = cell_leakage_power
#   capacitance      {pin {rise_summary {min mean max} fall_summary ..}}: <edge>_capacitance and its range
#   three_state      the output's three_state attribute ("" when none)
#   out_cap          {rise C fall C}: the output pin's own rise_capacitance, fall_capacitance (its
#                    capacitance when only that is given; 0 when none)
#   groups           the output's timing groups in the file's order, each {pin kind type sense state
#                    tables indices}: kind from kc::group_kind, state the `when` as a state of the other
#                    inputs ("" when none), tables {kind rows} and indices {kind {index_1 index_2}} of the
#                    tables it holds among cell_rise, rise_transition, cell_fall, fall_transition
# A figure a group leaves out is simply absent: kc::table_of fails on it where one is needed, and
# kc::kit_gaps names it for the kit's Liberty.
proc kc::liberty_figures {cg inputs output} {
    set name [lindex $cg 2]
    set leak {}
    foreach lp [liberty::groups [liberty::children $cg] leakage_power] {
        set w [string map {" " ""} [liberty::attr $lp when]]
        if {[dict exists $leak $w]} { error "cell $name: leakage state $w given twice" }
        dict set leak $w [liberty::attr $lp value]
    }
    if {![dict size $leak]} { error "no leakage_power group in cell $name" }
    set summary [char::leakage_summary $leak]
    dict set summary mean [liberty::attr $cg cell_leakage_power]
    set cap {}
    foreach pin $inputs {
        set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
        if {$pg eq ""} { error "cell $name has no pin $pin" }
        foreach e {rise fall} {
            set range [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]]
            if {[llength $range] != 2} { error "cell $name pin $pin: ${e}_capacitance_range is not two numbers" }
            dict set cap $pin ${e}_summary [dict create min [lindex $range 0] mean [liberty::attr $pg ${e}_capacitance] max [lindex $range 1]]
        }
    }
    set og [lindex [liberty::groups [liberty::children $cg] pin $output] 0]
    if {$og eq ""} { error "cell $name has no pin $output" }
    set out_cap {}
    foreach e {rise fall} { dict set out_cap $e [liberty::attr $og ${e}_capacitance [liberty::attr $og capacitance 0]] }
    set groups {}
    foreach tg [liberty::groups [liberty::children $og] timing] {
        set pin [liberty::attr $tg related_pin]
        set type [liberty::attr $tg timing_type combinational]
        set w [liberty::attr $tg when ""]
        set state ""
        if {$w ne ""} {
            set state [resim::parse_when $w [lsearch -all -inline -not -exact $inputs $pin]]
            if {$state eq ""} { error "cell $name: the timing group from $pin has when '$w', no state of the other inputs" }
        }
        set tables {}; set indices {}
        foreach k {cell_rise rise_transition cell_fall fall_transition} {
            set g [lindex [liberty::groups [liberty::children $tg] $k] 0]
            if {$g eq ""} continue
            set t [liberty::table $g]
            dict set tables $k [dict get $t values]
            dict set indices $k [list [dict get $t index_1] [dict get $t index_2]]
        }
        lappend groups [dict create pin $pin kind [group_kind $type] type $type sense [liberty::attr $tg timing_sense] \
            state $state tables $tables indices $indices]
    }
    return [dict create cell $name leakage $leak leakage_summary $summary capacitance $cap \
        three_state [liberty::attr $og three_state ""] out_cap $out_cap groups $groups]
}

# A project cell's figures: its characterization results R as flow/liberty.tcl's writer puts them in
# its Liberty (liberty::cell_text_of, the cell group it writes to build/lib), read back with
# kc::liberty_figures.
proc kc::project_figures {r area} {
    set cg [lindex [liberty::parse [liberty::cell_text_of $r $area]] 0]
    set sp [spec_of [dict get $r cell]]
    return [liberty_figures $cg [dict get $sp inputs] [dict get $sp output]]
}

# The groups of FIG from PIN, of KIND when given.
proc kc::groups_of {fig pin {kind ""}} {
    set out {}
    foreach g [dict get $fig groups] {
        if {[dict get $g pin] eq $pin && ($kind eq "" || [dict get $g kind] eq $kind)} { lappend out $g }
    }
    return $out
}
# The one group of FIG from PIN of KIND with the state STATE ("" = no `when`); an error naming what is
# missing or given twice.
proc kc::group_of {fig pin kind state} {
    set hit {}
    foreach g [groups_of $fig $pin $kind] { if {[dict get $g state] eq $state} { lappend hit $g } }
    if {[llength $hit] != 1} {
        error "[dict get $fig cell]: [llength $hit] $kind timing group(s) from $pin[expr {$state eq "" ? " without `when`" : " when [liberty::timing_when $state]"}], want 1"
    }
    return [lindex $hit 0]
}
# The rows of table KIND of group G; an error when the group has none.
proc kc::table_of {g kind} {
    if {![dict exists $g tables $kind]} { error "the [dict get $g type] group from [dict get $g pin] has no $kind table" }
    return [dict get $g tables $kind]
}

# The kit Liberty's table KIND of a group matching G (pin, kind, state) in the kit's figures KLF:
# {group rows} of the first such group that holds the table, or "" when none does.
proc kc::kit_table {klf g kind} {
    foreach k [groups_of $klf [dict get $g pin] [dict get $g kind]] {
        if {[dict get $k state] ne [dict get $g state]} continue
        if {[dict exists $k tables $kind]} { return [list $k [dict get $k tables $kind]] }
    }
    return ""
}

# Linear interpolation of (XS, YS) at X; on a point of XS its Y exactly (relative 1e-9), beyond the
# ends the first or last segment continued.
proc kc::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n != [llength $ys] || $n < 1} { error "interpolation: [llength $xs] indices, [llength $ys] values" }
    foreach xi $xs yi $ys { if {abs($xi - $x) <= 1e-9 * max(abs($x), 1e-12)} { return $yi } }
    if {$n == 1} { error "interpolation: one point ($xs) and $x is not on it" }
    set k 0
    while {$k < $n - 2 && $x > [lindex $xs [expr {$k + 1}]]} { incr k }
    set x0 [lindex $xs $k]; set x1 [lindex $xs [expr {$k + 1}]]
    set y0 [lindex $ys $k]; set y1 [lindex $ys [expr {$k + 1}]]
    return [expr {$y0 + double($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The kit Liberty's figure of table KIND of the group matching G at input slew SLEW and load LOAD
# outside the cell: read at LOAD plus the kit's output pin capacitance of the table's edge (rise tables:
# rise_capacitance; fall tables: fall_capacitance), linear between table points; "" when the kit's
# Liberty has no such table.
proc kc::kit_value {klf g kind slew load} {
    set kt [kit_table $klf $g $kind]
    if {$kt eq ""} { return "" }
    lassign $kt kg rows
    lassign [dict get $kg indices $kind] i1 i2
    set c [dict get $klf out_cap [expr {[string match *rise* $kind] ? "rise" : "fall"}]]
    set along {}
    foreach r $rows { lappend along [interp1 $i2 $r [expr {$load + $c}]] }
    return [interp1 $i1 $along $slew]
}

# The label of a timing group: "A0 -> X positive_unate", "S -> X negative_unate when (A0 * !A1)",
# "TE_B -> Z three_state_enable negative_unate".
proc kc::group_label {g output} {
    set s [dict get $g state]
    set t [expr {[dict get $g kind] eq "combinational" ? "" : " [dict get $g type]"}]
    return "[dict get $g pin] -> $output$t [dict get $g sense][expr {$s eq "" ? "" : " when [liberty::timing_when $s]"}]"
}

proc kc::rel {p} { return [string map [list $::liberty::root/ ""] $p] }

proc kc::git_line {root} {
    lassign [gate::run git -C $root rev-parse --short=12 HEAD] c1 head
    lassign [gate::run git -C $root status --porcelain] c2 dirty
    if {$c1 != 0} { return "no git commit could be read ($head)" }
    set head [string trim $head]
    return [expr {[string trim $dirty] eq "" ? "git commit $head" : "git commit $head, with uncommitted changes in the work tree"}]
}

# ---- the kit cell's figures as a Liberty file, judged by flow/resim.tcl ----

# Writes the kit cell's results at CORNER as a Liberty file (flow/liberty.tcl's writer, under a library
# name of its own, not the project's); returns its path.
proc kc::kit_liberty {build kit corner results area} {
    set suffix [dict get [char::corner_info $corner] suffix]
    set text [liberty::write $corner [list $results] [dict create $kit $area] \
        "kit cell $kit for flow/kitcompare.tcl, netlist [rel [dict get $results netlist path]]" kitcompare_${kit}_$suffix]
    set path [file join $build reports kit ${kit}_$suffix.lib]
    char::write_text $path $text
    return $path
}

# Runs flow/resim.tcl on one kit Liberty file (resim::run: the gate's -root, -build and -spec passed on),
# printing its progress lines as they come; returns {pass|fail verdict-line report-path failing-rows}.
proc kc::resim {o kit corner lib netlist jobs} {
    set rep [file join [dict get $o build] reports kit resim_${kit}_$corner.txt]
    set run [resim::run $o -cell $kit -corner $corner -lib $lib -netlist $netlist -report $rep {*}$jobs]
    return [list [expr {[dict get $run pass] ? "pass" : "fail"}] [dict get $run last] $rep [dict get $run fails]]
}

# ---- what the kit's Liberty leaves out ----

# The edge names of table KIND of a group of kind GKIND: "enable Z->0" for a three-state table, else "".
proc kc::edge_name {gkind kind} {
    variable three_state_edges
    set base [string map {rise_transition cell_rise fall_transition cell_fall} $kind]
    foreach {k t name} $three_state_edges { if {$k eq $gkind && $t eq $base} { return $name } }
    return ""
}

# What the kit's Liberty (figures KLF) leaves out of what the specification names for kit cell SK, whose
# simulated figures FK hold every entry it names (flow/resim.tcl judged them): dict
#   missing_states   the kit cell's states (leakage_rows) with no kit Liberty figure
#   unnamed_states   {state kit-when ...}: disabled states whose kit figure names the inputs alone
#   implied_states   {state kit-when ...}: enabled states whose kit figure names the inputs alone
#   missing_groups   labels of timing groups of FK the kit's Liberty has none of
#   missing_tables   {label {table ...} ...}: tables of FK's groups the kit's matching group lacks
#   extra_tables     {label {table ...} ...}: tables the kit's group carries beyond the project's form
proc kc::kit_gaps {sk fk klf} {
    variable kind_tables
    set out [dict create missing_states {} unnamed_states {} implied_states {} missing_groups {} missing_tables {} extra_tables {}]
    foreach kr [leakage_rows $sk] {
        set ks [kit_state [dict get $klf leakage] $kr]
        switch -- [dict get $ks how] {
            missing { dict lappend out missing_states [dict get $kr when] }
            unnamed { dict lappend out unnamed_states [dict get $kr when] [dict get $ks when] }
            implied { dict lappend out implied_states [dict get $kr when] [dict get $ks when] }
        }
    }
    set output [dict get $sk output]
    foreach g [dict get $fk groups] {
        set label [group_label $g $output]
        set matches [lmap k [groups_of $klf [dict get $g pin] [dict get $g kind]] {expr {[dict get $k state] eq [dict get $g state] ? $k : [continue]}}]
        if {![llength $matches]} { dict lappend out missing_groups $label; continue }
        set lacking {}
        foreach kind [dict get $kind_tables [dict get $g kind]] {
            if {[kit_table $klf $g $kind] eq ""} { lappend lacking $kind }
        }
        if {[llength $lacking]} { dict lappend out missing_tables $label $lacking }
        set extra {}
        foreach m $matches {
            foreach kind [dict keys [dict get $m tables]] {
                if {$kind ni [dict get $kind_tables [dict get $g kind]] && $kind ni $extra} { lappend extra $kind }
            }
        }
        if {[llength $extra]} { dict lappend out extra_tables $label $extra }
    }
    return $out
}

# The report's lines on GAPS (kc::kit_gaps) of KIT at CORNER: what is left out, said plainly.
proc kc::gaps_text {kit corner gaps nstates} {
    set left {}
    set ms [dict get $gaps missing_states]
    if {[llength $ms]} {
        lappend left "the leakage state[expr {[llength $ms] > 1 ? "s" : ""}] [join $ms {, }] ([llength $ms] of the $nstates states the specification names)"
    }
    foreach l [dict get $gaps missing_groups] { lappend left "the timing group $l" }
    foreach {l tables} [dict get $gaps missing_tables] {
        set kind [lindex [regexp -inline {three_state_(enable|disable)} $l] 1]
        set edges {}
        foreach t $tables {
            set e [edge_name $kind $t]
            if {$e ne "" && $e ni $edges} { lappend edges $e }
        }
        set what [expr {[llength $edges] ? "the [join $edges { and }] edge[expr {[llength $edges] > 1 ? "s" : ""}]: " : ""}]
        lappend left "${what}the [join $tables {, }] table[expr {[llength $tables] > 1 ? "s" : ""}] of $l"
    }
    set out ""
    if {[llength $left]} {
        append out "- The kit's Liberty ($corner) leaves out [join $left {; }].\n"
    } else {
        append out "- The kit's Liberty ($corner) gives a figure for every leakage state and every timing table the specification names for $kit.\n"
    }
    # {kit-when {state ...}} of the states a figure the kit's Liberty gives without the output stands beside.
    foreach {key what} {unnamed_states disabled implied_states enabled} {
        set by {}
        foreach {s w} [dict get $gaps $key] { dict lappend by $w $s }
        if {![dict size $by]} continue
        set plural [expr {[dict size $by] > 1 ? "s" : ""}]
        set beside [join [lmap {w ss} $by {string cat "$w beside [join $ss { and }]"}] {; }]
        if {$what eq "disabled"} {
            append out "- It gives the disabled state$plural [join [dict keys $by] {, }] without the output (the bus's value is not named): each figure stands below beside every bus value of its inputs ($beside).\n"
        } else {
            append out "- It names the enabled state$plural [join [dict keys $by] {, }] by the inputs alone: the output is the function's value there ($beside).\n"
        }
    }
    foreach {l tables} [dict get $gaps extra_tables] {
        append out "- Its $l group also carries [join $tables {, }], which the project's form of that group leaves out.\n"
    }
    return $out
}

# ---- the report ----

proc kc::capcell {s} {
    return "[f %.3f [expr {[dict get $s mean] * 1e3}]] ([f %.3f [expr {[dict get $s min] * 1e3}]]..[f %.3f [expr {[dict get $s max] * 1e3}]])"
}
# A ratio A/B as printed (%.3f), "-" when either is missing; a figure, "left out" when missing. (An expr
# choosing between texts would hand back "1.250" as 1.25: these return the text as formatted.)
proc kc::ratio {a b} {
    if {$a eq "" || $b eq ""} { return "-" }
    return [f %.3f [expr {double($a) / $b}]]
}
proc kc::fig {fmt x} {
    if {$x eq ""} { return "left out" }
    return [f $fmt $x]
}

# The report's ranking section (study.ranking): for each group of one function, each cell's area, and at
# each corner the three rankings, the leakage per state with its least, mean and greatest, the input
# capacitances and each input's delays at the table points. GROUPS and RANKINGS as kc::main makes them;
# FIGS cell -> corner -> figures (kc::liberty_figures).
proc kc::ranking_section {groups rankings figs results areas kits corners} {
    variable points
    set out "\n## Leakage ranking, as measured\n\n"
    append out "Every project cell of the specification's pins table and every built kit cell of its kit_cells table\n"
    append out "set beside one of them, ranked in groups of one function (the same ports, function and three_state\n"
    append out "input): at each corner by the least state, the mean over the states and the greatest state, lowest\n"
    append out "first. The order is the measured one; no cell was named a winner beforehand. The figures are ranked\n"
    append out "as printed (0.01 pW): equal printed figures share a rank, and the next rank counts every cell before\n"
    append out "it (1, 1, 3). A project cell's figures are its characterization results (those flow/liberty.tcl\n"
    append out "writes to its Liberty); a kit cell's are read back from its kit Liberty file, re-simulated above.\n"
    append out "The least, mean and greatest are those of the states printed here (a Liberty's cell_leakage_power is\n"
    append out "the same mean, written to 6 digits). A three-state cell's states are its enabled states, the output\n"
    append out "driven, and its disabled states with the output held at 0 and at 1 by the bus (whose source counts\n"
    append out "in the power). Cells of different functions are not ranked together: a state of one names other\n"
    append out "input and output values than the same state of the other. A kit cell whose function no project\n"
    append out "cell has (sg13g2_ebufn_2, a tri-state buffer, beside the tri-state inverters) is a group of its own;\n"
    append out "its pair section below sets it beside the project cell state by state.\n"
    dict for {key members} $groups {
        set ports [lindex $key 0]
        set first [lindex $members 0]
        set sp [spec_of $first]
        set output [dict get $sp output]
        set inputs [dict get $sp inputs]
        set n [llength $members]
        append out "\n### [function_text $sp] (ports $ports): [join $members {, }]\n\n"
        if {$n == 1} { append out "The only cell of this function: ranked alone.\n\n" }
        append out "| cell | kind | area (um2) | from |\n|---|---|---|---|\n"
        foreach c $members {
            append out "| $c | [expr {[dict exists $kits $c] ? "kit" : "project"}] | [f %.4f [dict get $areas $c]] | [dict get $areas $c,from] |\n"
        }
        foreach corner $corners {
            set summary {}
            foreach c $members { dict set summary $c [char::leakage_summary [dict get $figs $c $corner leakage]] }
            append out "\n#### Leakage ranking at $corner (pW), lowest first\n\n"
            foreach k {min mean max} {
                set items {}
                foreach x [dict get $rankings $key $corner $k] {
                    lassign $x rank c v
                    lappend items "$rank. $c $v[expr {$k eq "mean" ? "" : " ([dict get $summary $c ${k}_state])"}]"
                }
                append out "- by the [stat_name $k]: [join $items {; }]\n"
            }
            append out "\n#### Leakage per input state at $corner (pW)\n\n"
            append out "| state | [join $members { | }] |\n|---[string repeat |--- $n]|\n"
            set states [lmap r [leakage_rows $sp] {dict get $r when}]
            foreach c $members {
                if {[lsort [dict keys [dict get $figs $c $corner leakage]]] ne [lsort $states]} {
                    error "$c ($corner): leakage states [join [lsort [dict keys [dict get $figs $c $corner leakage]]] {, }], the specification names [join [lsort $states] {, }]"
                }
            }
            foreach w $states {
                append out "| $w | [join [lmap c $members {f %.2f [dict get $figs $c $corner leakage $w]}] { | }] |\n"
            }
            foreach k {min mean max} label {least mean greatest} {
                append out "| **$label** | [join [lmap c $members {f %.2f [dict get $summary $c $k]}] { | }] |\n"
            }
            append out "\n#### Input capacitance at $corner (fF): mean (least..greatest over the states of the other inputs)\n\n"
            append out "| pin | edge | [join $members { | }] |\n|---|---[string repeat |--- $n]|\n"
            foreach pin $inputs {
                foreach e {rise fall} {
                    append out "| $pin | $e | [join [lmap c $members {capcell [dict get $figs $c $corner capacitance $pin ${e}_summary]}] { | }] |\n"
                }
            }
            # The table points: their slew and load when every cell has the same indices, else their
            # positions, with each cell's indices below the table.
            set i1 [dict get $results $first $corner index_1]; set i2 [dict get $results $first $corner index_2]
            set uniform 1
            foreach c $members {
                if {[dict get $results $c $corner index_1] ne $i1 || [dict get $results $c $corner index_2] ne $i2} { set uniform 0 }
            }
            append out "\n#### Delays at $corner (ns) from each input to $output, at table points (index_1 input slew ns, index_2 load pF)\n\n"
            append out "Each input's timing groups without `when`"
            set nonunate 0
            foreach c $members { foreach g [dict get $figs $c $corner groups] { if {[dict get $g sense] eq "non_unate"} { set nonunate 1 } } }
            if {$nonunate} {
                append out ": for an input the output follows in both senses, the\n"
                append out "non_unate group, which holds the greatest over the states."
            } else {
                append out "."
            }
            if {[dict get $sp three_state] ne ""} {
                append out " From [dict get $sp three_state], the three_state_enable\n"
                append out "group (cell_rise: Z->1, cell_fall: Z->0) and the three_state_disable group (cell_rise: 0->Z,\n"
                append out "cell_fall: 1->Z), each the greatest over the states of the other inputs that give its edge."
            }
            append out "\n\n"
            append out "| arc | point |[join [lmap c $members {string cat " cell_rise $c | cell_fall $c |"}] {}]\n|---|---[string repeat |---|--- $n]|\n"
            foreach pin $inputs {
                foreach kind {combinational enable disable} {
                    set gs {}
                    foreach c $members {
                        set g [lmap x [groups_of [dict get $figs $c $corner] $pin $kind] {expr {[dict get $x state] eq "" ? $x : [continue]}}]
                        if {[llength $g] > 1} { error "$c ($corner): [llength $g] $kind timing groups from $pin without `when`, want 1" }
                        if {[llength $g]} { dict set gs $c [lindex $g 0] }
                    }
                    if {![dict size $gs]} continue
                    if {[dict size $gs] != $n} {
                        error "$corner: [join [lmap c $members {expr {[dict exists $gs $c] ? [continue] : $c}}] {, }] [expr {$n - [dict size $gs] > 1 ? "have" : "has"}] no $kind timing group from $pin without `when`, [join [dict keys $gs] {, }] [expr {[dict size $gs] > 1 ? "have" : "has"}] one"
                    }
                    set label "$pin -> $output[expr {$kind eq "combinational" ? "" : " [dict get [dict get $gs $first] type]"}]"
                    foreach pt $points {
                        lassign $pt i j
                        set row "| $label | [expr {$uniform ? "[lindex $i1 $i], [lindex $i2 $j]" : "index_1\[$i\], index_2\[$j\]"}] |"
                        foreach c $members {
                            foreach t {cell_rise cell_fall} { append row " [f %.4f [lindex [table_of [dict get $gs $c] $t] $i $j]] |" }
                        }
                        append out $row\n
                    }
                }
            }
            if {!$uniform} {
                append out "\nThe cells' table indices differ; the points above are positions in each cell's own:\n"
                foreach c $members {
                    append out "- $c: index_1 [dict get $results $c $corner index_1]; index_2 [dict get $results $c $corner index_2]\n"
                }
            }
        }
    }
    return $out
}

# One corner of a pair section: BESIDE (figures FP) beside KIT (simulated figures FK, the kit's Liberty
# KLF), table indices I1 (input slews) and I2 (loads) of the simulated tables.
proc kc::pair_corner {beside kit corner fp fk klf i1 i2} {
    variable points
    variable three_state_edges
    set sp [spec_of $beside]
    set sk [spec_of $kit]
    set inputs [dict get $sp inputs]
    set output [dict get $sp output]
    set gaps [kit_gaps $sk $fk $klf]
    set rows [pair_rows $sp $sk]
    set out "\n### What the kit's Liberty leaves out, $corner\n\n"
    append out [gaps_text $kit $corner $gaps [llength $rows]]

    append out "\n### Leakage per input state, $corner (pW)\n\n"
    append out "| state | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty |\n|---|---|---|---|---|\n"
    set pv {}; set kv {}; set lv {}; set kv_given {}; set all_given 1; set without_output 0
    foreach pair $rows {
        lassign $pair pr kr
        set pw [dict get $pr when]; set kw [dict get $kr when]
        if {![dict exists $fp leakage $pw]} { error "$beside ($corner): no leakage figure when $pw" }
        if {![dict exists $fk leakage $kw]} { error "$kit ($corner): its simulated Liberty has no leakage group when $kw" }
        set ks [kit_state [dict get $klf leakage] $kr]
        set notes {}
        if {$kw ne $pw} { lappend notes "$kit: $kw" }
        if {[dict get $ks how] ni {given missing} || ([dict get $ks how] eq "given" && [dict get $ks when] ne $kw)} { lappend notes "kit Liberty: [dict get $ks when]" }
        set label "$pw[expr {[llength $notes] ? " ([join $notes {; }])" : ""}]"
        set a [dict get $fp leakage $pw]; set b [dict get $fk leakage $kw]; set c [dict get $ks value]
        dict set pv $pw $a; dict set kv $kw $b
        if {$c ne ""} { dict set lv $pw $c; dict set kv_given $pw $b }
        if {[dict get $ks how] ne "given"} { set all_given 0 }
        if {[dict get $ks how] in {implied unnamed}} { set without_output 1 }
        append out "| $label | [f %.2f $a] | [f %.2f $b] | [fig %.2f $c] | [ratio $b $c] |\n"
    }
    set sp_ [char::leakage_summary $pv]; set sk_ [char::leakage_summary $kv]
    dict set sk_ mean [dict get $fk leakage_summary mean]
    set sl [expr {[dict size $lv] ? [char::leakage_summary $lv] : ""}]
    set sg [expr {[dict size $kv_given] ? [char::leakage_summary $kv_given] : ""}]
    foreach k {min mean max} {
        set note ""
        if {$k ne "mean"} { set note " ([dict get $sp_ ${k}_state] / [dict get $sk_ ${k}_state] / [expr {$sl eq "" ? "-" : [dict get $sl ${k}_state]}])" }
        set lval [expr {$sl eq "" ? "" : [dict get $sl $k]}]
        set gval [expr {$sg eq "" ? "" : [dict get $sg $k]}]
        append out "| **$k**$note | [f %.2f [dict get $sp_ $k]] | [f %.2f [dict get $sk_ $k]] | [fig %.2f $lval] | [ratio $gval $lval] |\n"
    }
    if {!$all_given} {
        append out "\nThe kit Liberty's least, mean and greatest are those of the [dict size $lv] rows above that carry a kit\n"
        append out "Liberty figure[expr {$without_output ? " (a figure given without the output counted on each row it stands on)" : ""}], and their ratio\n"
        append out "divides the simulated kit cell's figure over the same rows; the kit's own cell_leakage_power is\n"
        append out "[f %.2f [dict get $klf leakage_summary mean]] pW (the mean of the [dict size [dict get $klf leakage]] states its Liberty gives).\n"
    }

    append out "\n### Input capacitance, $corner (fF): mean, and min..max over the states of the other inputs\n\n"
    append out "| pin | edge | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty (mean) |\n|---|---|---|---|---|---|\n"
    foreach pin $inputs {
        if {![dict exists $klf capacitance $pin]} { error "the kit's Liberty ($corner) has no pin $pin" }
        foreach e {rise fall} {
            set a [dict get $fp capacitance $pin ${e}_summary]; set b [dict get $fk capacitance $pin ${e}_summary]
            set l [dict get $klf capacitance $pin ${e}_summary]
            append out "| $pin | $e | [capcell $a] | [capcell $b] | [capcell $l] | [ratio [dict get $b mean] [dict get $l mean]] |\n"
        }
    }

    append out "\n### Delays, $corner (ns), at table points (index_1 input slew ns, index_2 load pF)\n\n"
    append out "| timing group | point | cell_rise $beside | cell_rise $kit | cell_rise kit Liberty | cell_fall $beside | cell_fall $kit | cell_fall kit Liberty | cell_rise kit simulated / kit Liberty | cell_fall kit simulated / kit Liberty |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach pin $inputs {
        set gp [groups_of $fp $pin combinational]
        set gk [groups_of $fk $pin combinational]
        if {[llength $gp] != [llength $gk]} { error "$beside has [llength $gp] combinational timing groups from $pin, $kit [llength $gk]" }
        foreach a $gp {
            set b [group_of $fk $pin combinational [dict get $a state]]
            set label [group_label $a $output]
            if {[dict get $b sense] ne [dict get $a sense]} { append label " ($kit: [dict get $b sense])" }
            set kt [kit_table $klf $b cell_rise]
            if {$kt eq ""} { set kt [kit_table $klf $b cell_fall] }
            if {$kt ne "" && [dict get [lindex $kt 0] sense] ne [dict get $b sense]} {
                error "$kit: the kit's Liberty says [dict get [lindex $kt 0] sense] for [group_label $b $output]"
            }
            foreach pt $points {
                lassign $pt i j
                set slew [lindex $i1 $i]; set load [lindex $i2 $j]
                set row "| $label | $slew, $load |"
                set rat {}
                foreach kind {cell_rise cell_fall} {
                    set x [lindex [table_of $a $kind] $i $j]; set y [lindex [table_of $b $kind] $i $j]
                    set z [kit_value $klf $b $kind $slew $load]
                    append row " [f %.4f $x] | [f %.4f $y] | [fig %.4f $z] |"
                    lappend rat [ratio $y $z]
                }
                append out "$row [join $rat { | }] |\n"
            }
        }
    }
    set ts [dict get $sp three_state]
    if {$ts ne ""} {
        append out "\n### Enable and disable delays, $corner (ns), at table points (index_1 input slew ns, index_2 load pF)\n\n"
        append out "From $ts to $output, as the specification's section Three-state timing defines them: enable from high\n"
        append out "impedance, the output floating at the opposite rail with the load alone; disable until the current of\n"
        append out "a source holding the output at the opposite rail has fallen to its release fraction (the load does\n"
        append out "not enter). Each is the greatest over the states of the other inputs that give its edge.\n\n"
        append out "| edge | Liberty table | point | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty |\n|---|---|---|---|---|---|---|\n"
        foreach {kind table name} $three_state_edges {
            set a [group_of $fp $ts $kind ""]
            set b [group_of $fk $ts $kind ""]
            set kt [kit_table $klf $b $table]
            if {$kt ne "" && [dict get [lindex $kt 0] sense] ne [dict get $b sense]} {
                error "$kit: the kit's Liberty says [dict get [lindex $kt 0] sense] for [group_label $b $output]"
            }
            foreach pt $points {
                lassign $pt i j
                set slew [lindex $i1 $i]; set load [lindex $i2 $j]
                set x [lindex [table_of $a $table] $i $j]; set y [lindex [table_of $b $table] $i $j]
                set z [kit_value $klf $b $table $slew $load]
                append out "| $name | [dict get $a type] $table | $slew, $load | [f %.4f $x] | [f %.4f $y] | [fig %.4f $z] | [ratio $y $z] |\n"
            }
        }
    }
    if {[dict get $klf out_cap rise] != 0 || [dict get $klf out_cap fall] != 0 || [dict get $klf groups] ne "" && [index2_differs $fk $klf $i2]} {
        append out "\nThe kit Liberty's tables are read at the input slew and the load of each point plus its output pin's\n"
        append out "own capacitance ([f %.3f [expr {[dict get $klf out_cap rise] * 1e3}]] fF for rise tables, [f %.3f [expr {[dict get $klf out_cap fall] * 1e3}]] fF for fall tables: its index_2 is the\n"
        append out "total net capacitance), linear in each index between its table points.\n"
    }
    append out "\n[sanity $fk $inputs $output $klf $corner $i1 $i2 $gaps]\n"
    return $out
}

# 1 when a table of the kit's Liberty KLF has an index_2 other than I2 (the kit's tables are then read
# between their points).
proc kc::index2_differs {fk klf i2} {
    foreach g [dict get $klf groups] {
        dict for {kind ix} [dict get $g indices] {
            set k2 [lindex $ix 1]
            if {[llength $k2] != [llength $i2]} { return 1 }
            foreach a $k2 b $i2 { if {abs($a - $b) > 1e-9 * max(abs($b), 1e-12)} { return 1 } }
        }
    }
    return 0
}

# One line: simulated kit figures over the kit Liberty's, min..max ratio per entry type, every entry the
# kit's Liberty gives (GAPS: what it leaves out).
proc kc::sanity {fk inputs output klf corner i1 i2 gaps} {
    set ratios {}
    set sk [spec_of [dict get $fk cell]]
    foreach kr [leakage_rows $sk] {
        set ks [kit_state [dict get $klf leakage] $kr]
        if {[dict get $ks how] eq "missing"} continue
        dict lappend ratios leakage [expr {double([dict get $fk leakage [dict get $kr when]]) / [dict get $ks value]}]
    }
    foreach pin $inputs {
        foreach e {rise fall} { dict lappend ratios capacitance [expr {double([dict get $fk capacitance $pin ${e}_summary mean]) / [dict get $klf capacitance $pin ${e}_summary mean]}] }
    }
    foreach g [dict get $fk groups] {
        dict for {kind rows} [dict get $g tables] {
            set type [expr {[string match cell_* $kind] ? "delay" : "transition"}]
            set i 0
            foreach r $rows {
                set j 0
                foreach x $r {
                    set y [kit_value $klf $g $kind [lindex $i1 $i] [lindex $i2 $j]]
                    if {$y ne ""} { dict lappend ratios $type [expr {double($x) / $y}] }
                    incr j
                }
                incr i
            }
        }
    }
    set parts {}
    foreach t {leakage capacitance delay transition} {
        if {![dict exists $ratios $t]} { lappend parts "$t: none given"; continue }
        set s [char::min_mean_max [dict get $ratios $t]]
        lappend parts "$t [f %.3f [dict get $s min]]..[f %.3f [dict get $s max]] (mean [f %.3f [dict get $s mean]], [llength [dict get $ratios $t]] entries)"
    }
    set left [expr {[llength [dict get $gaps missing_states]] || [llength [dict get $gaps missing_groups]] || [llength [dict get $gaps missing_tables]] ? " (every entry the kit's Liberty gives; what it leaves out is listed above)" : ""}]
    set nu [expr {[llength [lsearch -all -index 1 [lmap g [dict get $fk groups] {list x [dict get $g sense]}] non_unate]] ? "\n(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states)" : ""}]
    return "Sanity, $corner: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type$left$nu:\n[join $parts {; }]."
}

# The report's lines on the method, from "benches" on: the delay threshold is the specification's
# (liberty table, delay_threshold_pct), the one the benches measure at.
proc kc::method_text {} {
    set pct [spec::value liberty delay_threshold_pct]
    if {![string is double -strict $pct]} { error "spec liberty: delay_threshold_pct '$pct' is not a number" }
    set out "benches (flow/char.tcl, bench/char_*.sp) on every cell: leakage as total power -sum(V*I) in each input\n"
    append out "state (a three-state cell's disabled states with the output held at 0 and at 1 by a source standing\n"
    append out "for the bus, counted in the power), input capacitance as charge/supply over a driver-shaped edge in\n"
    append out "each state of the other inputs, delays from input $pct % to output $pct % of the supply (the\n"
    append out "specification's delay_threshold_pct) with a driver-shaped input edge, and a three-state cell's enable\n"
    append out "and disable times as the specification's section Three-state timing defines them.\n\n"
    return $out
}

proc kc::report {pairs kits results klfs areas root kitfigs checks corners groups rankings figs} {
    set out "# Project cells beside the kit's, as measured\n\n"
    append out "Made by `tclsh flow/kitcompare.tcl` at [git_line $root]. Every figure comes from the same ngspice\n"
    append out [method_text]
    append out "Cells and their functions (the specification's pins table; a kit cell's from its kit_cells row):\n"
    foreach c [concat {*}[dict values $groups]] {
        set sp [spec_of $c]
        if {[dict get $sp kind] eq "kit"} {
            set same [expr {[string trim [dict get [spec::row kit_cells $c] function]] eq "same"}]
            set how "kit cell, [expr {$same ? "the function of the cells it is beside" : "its own function"}]"
        } else {
            set how "project cell"
        }
        append out "- $c: [function_text $sp] ($how)\n"
    }
    append out "\nNetlists:\n"
    foreach c [concat {*}[dict values $groups]] {
        set nl [dict get $results $c [lindex $corners 0] netlist]
        set how [expr {[dict get $nl source] eq "extracted" ? "Magic extraction (flow/pex.tcl)" : "given on the command line, not extracted"}]
        append out "- $c: [rel [dict get $nl path]] ($how)\n"
    }
    append out "\nCorners: [join [lmap c $corners {set ci [char::corner_info $c]; string cat "$c ([dict get $ci section], [dict get $ci supply] V, [dict get $ci temp] C)"}] {, }].\n"
    append out "\nIndependent re-simulation of the figures below. A kit cell's simulated figures are printed as read back\n"
    append out "from the Liberty file flow/liberty.tcl's writer makes of them, and flow/resim.tcl (benches of its own,\n"
    append out "a kit buffer driving each arc) re-simulates that file from the same extracted netlist: every leakage\n"
    append out "state and their mean, each pin's rise and fall capacitance with their least and greatest, and every\n"
    append out "timing group's sense, cell_rise, cell_fall and transitions at the loads\n"
    append out "[join [lmap j $resim::load_indices {string cat "index_2\[$j\]"}] { and }] (its load_indices), each table read along index_1 at the input\n"
    append out "slew its driver makes. It first checks that the file holds every entry the specification names for\n"
    append out "the cell (from its function and three_state input: each leakage state, each input's capacitance\n"
    append out "figures, every timing group with its sense and tables), each once and nothing else.\n"
    append out "The delay rows at the larger table points below come from the same tables; those entries are not\n"
    append out "re-simulated one by one. A project cell's figures are the ones flow/liberty.tcl writes to build/lib;\n"
    append out "the views gate checks them and the committed Liberty against the same set of entries, compares them\n"
    append out "with each other and re-simulates the committed file.\n"
    dict for {kit -} $kits {
        foreach corner $corners {
            lassign [dict get $checks $kit $corner] verdict last rep fails lib
            append out "- $kit, $corner: [rel $lib]: $last ([rel $rep])\n"
        }
    }
    append out [ranking_section $groups $rankings $figs $results $areas $kits $corners]
    foreach {kit beside} $pairs {
        set sp [spec_of $beside]; set sk [spec_of $kit]
        append out "\n## $beside beside $kit\n\n"
        append out "Functions: $beside [function_text $sp]; $kit [function_text $sk].\n"
        if {[string map {" " ""} [dict get $sp function]] ne [string map {" " ""} [dict get $sk function]]} {
            append out "The functions differ: in an enabled state the two cells drive different values, and each row below\n"
            append out "names the kit cell's own state beside the project cell's.\n"
        }
        append out "\n### Area\n\n| cell | area (um2) | from |\n|---|---|---|\n"
        foreach c [list $beside $kit] { append out "| $c | [f %.4f [dict get $areas $c]] | [dict get $areas $c,from] |\n" }
        foreach corner $corners {
            set rp [dict get $results $beside $corner]
            append out [pair_corner $beside $kit $corner [dict get $figs $beside $corner] [dict get $kitfigs $kit $corner] \
                [dict get $klfs $kit $corner] [dict get $rp index_1] [dict get $rp index_2]]
        }
    }
    append out "\nNot compared here: internal (switching) power, which flow/char.tcl does not characterize.\n"
    append out "\nOn the extraction: the netlists carry the capacitance Magic extracts (poly and Metal1 over field,\n"
    append out "coupling between nets). The sanity lines above give the simulated kit cell's figures over the kit's own\n"
    append out "Liberty's as measured, per entry type and corner; what makes up the difference was not measured. Magic's\n"
    append out "resistance step (extresist) is not used: it counts coupling capacitance twice (Magic's tracker,\n"
    append out "RTimothyEdwards/magic on GitHub: \"extresist converts coupling capacitance to substrate capacitance and\n"
    append out "can double-count preserved coupling caps\"), so flow/pex.tcl extracts capacitance only and its gate\n"
    append out "checks each net's capacitance against Magic's .ext.\n"
    return $out
}

# ---- the ranking's groups ----

# The ranking's groups: cells of one function (ports, function text spaces aside, three_state input) ->
# dict {ports function three_state} -> cells: the project cells CELLS in their order, then each kit cell
# of KITS (dict kit -> its beside cells judged here), grouped by its own function (spec::cell_row: a kit
# cell whose function column is not `same` may stand in a group of its own).
proc kc::rank_groups {cells kits} {
    set groups {}
    foreach c $cells { dict lappend groups [function_key $c] $c }
    dict for {kit besides} $kits { dict lappend groups [function_key $kit] $kit }
    return $groups
}
proc kc::function_key {cell} {
    set row [spec::cell_row $cell]
    list [join [dict get $row ports]] [string map {" " ""} [dict get $row function]] [dict get $row three_state]
}

# Fails unless every ranking of RANKINGS (group -> corner -> {min mean max} -> ranks) names each cell of
# NAMES (the cells the specification names for it) once, at every corner of CORNERS and for each figure.
proc kc::check_ranked {rankings names corners} {
    foreach corner $corners {
        foreach k {min mean max} {
            set ranked {}
            dict for {key rk} $rankings {
                if {![dict exists $rk $corner $k]} { error "leakage ranking at $corner: no ranking by the [stat_name $k]" }
                foreach x [dict get $rk $corner $k] { lappend ranked [lindex $x 1] }
            }
            if {[lsort $ranked] ne [lsort $names]} {
                error "leakage ranking at $corner by the [stat_name $k]: it ranks [llength $ranked] cell(s) ([join $ranked {, }]), the specification names [llength $names] ([join $names {, }])"
            }
        }
    }
}
proc kc::stat_name {k} { dict get {min "least state" mean "mean over the states" max "greatest state"} $k }

# Runs flow/char.tcl -kit KIT (options of the gate O passed on: -root, -build, -spec when given, and
# JOBS), printing its output as it comes; an error with its last line when it fails.
proc kc::char_kit {o kit jobs} {
    set args [list -kit $kit -root [dict get $o root] -build [dict get $o build] {*}$jobs]
    if {[dict exists $o spec]} { lappend args -spec [dict get $o spec] }
    puts "characterizing $kit (no fresh results): tclsh flow/char.tcl $args"
    flush stdout
    set ch [open |[list [info nameofexecutable] [file join [dict get $o root] flow char.tcl] {*}$args 2>@1] r]
    set last ""
    while {[gets $ch line] >= 0} {
        puts $line; flush stdout
        if {[string trim $line] ne ""} { set last $line }
    }
    if {[catch {close $ch}]} { error "flow/char.tcl -kit $kit failed: $last" }
}

# The kit's Liberty cell group KL at CORNER holds the function and three_state input the specification
# gives kit cell KIT; an error otherwise.
proc kc::check_kit_function {kit corner kl} {
    set sk [spec_of $kit]
    set og [lindex [liberty::groups [liberty::children $kl] pin [dict get $sk output]] 0]
    if {$og eq ""} { error "the kit's Liberty ($corner) has no pin [dict get $sk output] in $kit" }
    set func [liberty::attr $og function]
    foreach s [char::states [dict get $sk inputs]] {
        if {[liberty::eval_function $func $s] != [char::eval_function $sk $s]} {
            error "$kit: the kit's Liberty function '$func' differs from [dict get $sk function] in state $s"
        }
    }
    set ts [liberty::attr $og three_state ""]
    if {$ts ne [dict get $sk three_state]} {
        error "$kit: the kit's Liberty ($corner) gives three_state '$ts', the specification '[dict get $sk three_state]'"
    }
}

# char::read_results checks each results file against the md5 of the benches and flow/charlib.tcl
# (char::method_md5, about 0.25 s of pure-Tcl md5 a call); a run reads up to 16 results files and
# those files do not change while it runs (a kit cell's characterization, a child process, only writes
# results). Within this process the md5 is taken once, on the first call.
proc kc::method_md5_once {} {
    if {[llength [info commands ::char::method_md5_each]]} return
    rename ::char::method_md5 ::char::method_md5_each
    proc ::char::method_md5 {} {
        variable method_md5_once
        if {![info exists method_md5_once]} { set method_md5_once [method_md5_each] }
        return $method_md5_once
    }
}

proc kc::main {argv} {
    method_md5_once
    set o [gate::opts $argv {spec corner}]
    if {[dict exists $o update] && [dict get $o update] ni {"" 0}} {
        if {[dict get $o cell] ne ""} { gate::usage_stop "-update with -cell: the committed report covers every kit cell" }
        if {[dict exists $o corner]} { gate::usage_stop "-update with -corner: the committed report covers every corner" }
    }
    set build [dict get $o build]
    set root [dict get $o root]
    set cells [gate::cells $o]      ;# an empty pins table fails the gate
    set corners [gate::corners]     ;# so does an empty corners table
    if {[dict exists $o corner]} {
        if {[dict get $o corner] ni $corners} {
            gate::usage_stop "unknown corner [dict get $o corner]: the specification's corners table has [join $corners {, }]"
        }
        set corners [list [dict get $o corner]]
    }
    # kits: each built kit cell -> the cells judged here that it is set beside; pairs: {kit beside ...}.
    set kits {}; set pairs {}
    dict for {kit besides} [kit_rows] {
        foreach b $besides {
            if {$b in $cells} { dict lappend kits $kit $b; lappend pairs $kit $b }
        }
    }
    if {![dict size $kits]} { error "the spec's kit_cells table has no built row[expr {[dict get $o cell] ne "" ? " beside [join $cells {, }]" : ""}]" }
    set jobs [expr {[dict exists $o jobs] ? [list -jobs [dict get $o jobs]] : {}}]
    set results {}; set klfs {}; set areas {}
    # Each kit cell once, whatever the number of cells it is set beside.
    dict for {kit besides} $kits {
        set sk [spec_of $kit]       ;# its ports, function and three_state (spec::cell_row checks the beside cells)
        set fresh 1
        foreach corner $corners {
            if {[catch {char::read_results $build $kit $corner} r]} { set fresh 0 } else { dict set results $kit $corner $r }
        }
        if {!$fresh} {
            char_kit $o $kit $jobs
            foreach corner $corners { dict set results $kit $corner [char::read_results $build $kit $corner] }
        }
        foreach corner $corners {
            set kl [kit_cell $corner $kit]
            # The kit's Liberty function and three_state input must be the ones the benches assumed.
            check_kit_function $kit $corner $kl
            dict set klfs $kit $corner [liberty_figures $kl [dict get $sk inputs] [dict get $sk output]]
        }
        dict set areas $kit [char::lef_area [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] $kit]
        dict set areas $kit,from "the kit's LEF"
    }
    # Every project cell judged: its results from the char stage and its area from its LEF.
    foreach c $cells {
        foreach corner $corners { dict set results $c $corner [char::read_results $build $c $corner] }
        dict set areas $c [char::lef_area [file join $build cells $c $c.lef] $c]
        dict set areas $c,from "its LEF (build/cells/$c/$c.lef)"
    }
    # The kit cells' figures as Liberty files, judged by the independent re-simulation from the netlist
    # they were made from; the report reads them back from those files.
    set kitfigs {}; set checks {}; set failed {}
    dict for {kit besides} $kits {
        set nl [char::netlist $kit kit $build]
        set sk [spec_of $kit]
        foreach corner $corners {
            set r [dict get $results $kit $corner]
            # Only results of the extracted netlist (char::read_results has checked its md5), as flow/liberty.tcl
            # refuses them for the project cells; and exactly the entries the spec and the function name.
            if {[dict get $r netlist source] ne "extracted"} {
                error "$kit at $corner was characterized from a given netlist ([rel [dict get $r netlist path]]), not the extracted one: run tclsh flow/char.tcl -kit $kit"
            }
            char::check_entries $r
            set lib [kit_liberty $build $kit $corner $r [dict get $areas $kit]]
            set cg [lindex [liberty::groups [liberty::children [lindex [liberty::groups [liberty::read $lib] library] 0]] cell $kit] 0]
            if {$cg eq ""} { error "$lib has no cell $kit" }
            dict set kitfigs $kit $corner [liberty_figures $cg [dict get $sk inputs] [dict get $sk output]]
            lassign [resim $o $kit $corner $lib [dict get $nl path] $jobs] verdict last rep fails
            puts "re-simulation of $kit at $corner: $last ([rel $rep])"
            dict set checks $kit $corner [list $verdict $last $rep $fails $lib]
            if {$verdict ne "pass"} { lappend failed "$kit $corner: $last [join [lrange $fails 0 3] { | }]" }
        }
    }
    # One re-simulation per kit cell and corner, as the specification names them.
    set runs [llength [concat {*}[lmap {k c} $checks {dict keys $c}]]]
    if {$runs != [dict size $kits] * [llength $corners]} {
        error "independent re-simulation: $runs runs, the specification names [dict size $kits] kit cell(s) x [llength $corners] corner(s)"
    }
    # The leakage ranking of every cell: the project cells' figures as their Liberty gives them, the kit
    # cells' as read back from their kit Liberty files.
    set figs {}
    foreach c $cells { foreach corner $corners { dict set figs $c $corner [project_figures [dict get $results $c $corner] [dict get $areas $c]] } }
    dict for {kit -} $kitfigs { dict for {corner f} [dict get $kitfigs $kit] { dict set figs $kit $corner $f } }
    set groups [rank_groups $cells $kits]
    set rankings {}
    set bad_ranking [catch {
        dict for {key members} $groups {
            foreach corner $corners {
                set per {}
                foreach c $members { dict set per $c [dict get $figs $c $corner leakage] }
                dict set rankings $key $corner [leakage_ranking $per %.2f]
            }
        }
        check_ranked $rankings [concat $cells [dict keys $kits]] $corners
    } ranking_error]
    # The report beside the verdict: build/reports, or SCRATCH/reports for a narrowed run. A figure the
    # report cannot find is an error, after a re-simulation's failure when there is one.
    set path [file join [file dirname [gate::results]] reports comparison.md]
    set bad_report 1; set text ""
    if {!$bad_ranking} {
        set bad_report [catch {report $pairs $kits $results $klfs $areas $root $kitfigs $checks $corners $groups $rankings $figs} text]
    }
    if {!$bad_report} {
        char::write_text $path $text
        puts "wrote $path"
    }
    if {[llength $failed]} {
        error "independent re-simulation of the kit figures: [join $failed { || }][expr {$bad_report && !$bad_ranking ? " (no report written: $text)" : ""}]"
    }
    if {$bad_ranking} { error $ranking_error }
    if {$bad_report} { error $text }
    if {[dict exists $o update] && [dict get $o update] ni {"" 0}} {
        char::write_text [file join $root docs comparison.md] $text
        puts "copied it to [file join $root docs comparison.md]"
    }
    set nranked [llength [concat $cells [dict keys $kits]]]
    return "[dict size $kits] kit cell(s) beside [llength [lsort -unique [lmap {k b} $pairs {set b}]]] project cell(s) at [llength $corners] corners, kit figures re-simulated within their limits; $nranked cell(s) ranked by leakage at each corner: [kc::rel $path]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kc::main $::argv} msg]} { gate::fail kitcompare $msg }
    gate::pass kitcompare $msg
}
