# Kit comparison (gate kitcompare): the same benches (flow/char.tcl) on each kit cell of the spec's
# kit_cells table (status built) and on the project cells beside it, at every corner, side by side in
# build/reports/comparison.md: the leakage ranking of every cell as measured (study.ranking, below), then
# for each kit cell and each project cell it is set beside: area, leakage per input state with its min,
# mean and max, input capacitances, delays at a few table points; and the kit's own Liberty beside the
# simulated kit cell as a sanity row.
# The kit_cells table's column beside names one or more project cells, space-separated: each must be a
# cell of the pins table, all of one row with the same ports and function (char::cell_info and
# flow/resim.tcl check it). A kit cell is characterized and re-simulated once per corner, however many
# cells it is set beside.
# The ranking: every project cell of the pins table and every built kit cell set beside one of them, in
# groups of one function (the same ports and function text), ranked by leakage at each corner by the
# least state, the mean over the states and the greatest state, lowest first, as measured; ties (equal
# figures as printed, 0.01 pW) share a rank. For each cell it gives the area, the leakage per state,
# each input's delay to the output (cell_rise, cell_fall of its timing group without `when`) at the
# table points of kc::points, and the input capacitances. A ranking that names fewer or other cells than
# the specification does (the cells of the pins table judged, and their built kit cells) fails the gate.
# The kit cell's simulated figures are written as a Liberty file per corner with flow/liberty.tcl's
# writer (build/reports/kit/K_<corner suffix>.lib), judged by the independent re-simulation
# (tclsh flow/resim.tcl -cell K -lib that file -netlist build/kit/K/K.pex.spice; its report
# build/reports/kit/resim_K_<corner>.txt): every entry the specification names for the cells it is set
# beside (each leakage state, each input's capacitance figures, every timing group with its sense and
# tables), each once and nothing else, within the re-simulation's limits. Before it is written, the kit
# cell's results must hold the entries the spec and the function name (char::check_entries, as
# flow/liberty.tcl checks the project cells'). The report prints the kit cell's figures read back from
# that file: the figures printed are the figures judged.
#   tclsh flow/kitcompare.tcl ?-cell C? ?-jobs N? ?-build DIR? ?-scratch DIR? ?-spec FILE? ?-update?
#     Runs tclsh flow/char.tcl -kit K for a kit cell whose results are missing or stale (made from another
#     netlist, benches or flow/charlib.tcl), printing its progress as it runs; the project cells' results
#     come from the char stage.
#     -cell C   only project cell C and the kit cells set beside it
#     -spec F   another specification file (passed to flow/char.tcl and flow/resim.tcl too)
#               -cell and -spec narrow the check: the verdict and the comparison report go under -scratch DIR
#     -jobs N   passed to flow/char.tcl and flow/resim.tcl (ngspice processes at once)
#     -update   also copies the report to docs/comparison.md (the committed copy), on a pass only; with
#               -cell it stops at once (exit 2, no result): the committed report covers every kit cell
# Fails on an empty pins or corners table, a kit_cells table with no built row (or a built row beside
# no cell judged), a built row beside a cell the pins table does not list or beside no cell, a kit cell
# with two built rows, beside cells whose ports or function differ, a missing or stale result, kit
# results made from a netlist other than the extracted one, a missing kit netlist, a kit Liberty figure
# not found, a kit cell the spec does not name, fewer re-simulation runs than kit cells x corners, a
# re-simulation that does not pass (the report is written all the same when it can be), or a ranking
# that does not name every cell the specification names.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] resim.tcl]

namespace eval kc {
    # Table points shown for delays (0-based index_1, index_2).
    variable points {{0 0} {3 3} {6 6}}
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

# The ranking's groups: cells of one function (ports and function text of the pins table, spaces aside)
# -> dict {ports function} -> cells: the project cells CELLS in their order, then each kit cell of KITS
# (dict kit -> its beside cells judged here) with the cells it is set beside.
proc kc::rank_groups {cells kits} {
    set groups {}
    foreach c $cells { dict lappend groups [function_key $c] $c }
    dict for {kit besides} $kits { dict lappend groups [function_key [lindex $besides 0]] $kit }
    return $groups
}
proc kc::function_key {cell} {
    list [join [spec::value pins $cell ports]] [string map {" " ""} [spec::value pins $cell function]]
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

# The kit Liberty's cell group, parsed from its file.
proc kc::kit_cell {corner cell} {
    set ci [char::corner_info $corner]
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $ci kit_liberty]]
    set fh [open $path]; set text [read $fh]; close $fh
    return [lindex [liberty::parse [liberty::cell_text $text $cell]] 0]
}

# A group's table of KIND from a Liberty timing group -> rows.
proc kc::lib_table {tg kind} {
    set g [lindex [liberty::groups [liberty::children $tg] $kind] 0]
    if {$g eq ""} { error "no $kind table" }
    return [dict get [liberty::table $g] values]
}

# The kit Liberty timing group for {pin sense state} of a computed group; state "" = no `when`.
proc kc::kit_group {kitcell output g} {
    set xg [lindex [liberty::groups [liberty::children $kitcell] pin $output] 0]
    foreach tg [liberty::groups [liberty::children $xg] timing] {
        if {[liberty::attr $tg related_pin] ne [dict get $g pin]} continue
        set w [liberty::attr $tg when ""]
        if {[dict get $g state] eq "" && $w eq ""} { return $tg }
        if {[dict get $g state] ne "" && $w ne ""} {
            set want [string map {" " ""} [liberty::timing_when [dict get $g state]]]
            if {[string map {" " ""} $w] eq $want} { return $tg }
        }
    }
    error "the kit's Liberty has no timing group from [dict get $g pin] with when '[dict get $g state]'"
}

proc kc::group_label {g} {
    set s [dict get $g state]
    return "[dict get $g pin] -> X [dict get $g sense][expr {$s eq "" ? "" : " when [liberty::timing_when $s]"}]"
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

# The figures the report prints, from a Liberty cell group: leakage {when value}, leakage_summary (min
# and max over the states, mean = cell_leakage_power), capacitance {pin {rise_summary {min mean max}
# fall_summary ..}} from <edge>_capacitance and its range, and the output's timing groups
# {pin sense state tables} in the file's order (state: the `when` as a state of the other inputs,
# resim::parse_when).
proc kc::liberty_figures {cg inputs output} {
    set leak {}
    foreach lp [liberty::groups [liberty::children $cg] leakage_power] { dict set leak [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
    if {![dict size $leak]} { error "no leakage_power group in cell [lindex $cg 2]" }
    set summary [char::leakage_summary $leak]
    dict set summary mean [liberty::attr $cg cell_leakage_power]
    set cap {}
    foreach pin $inputs {
        set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
        if {$pg eq ""} { error "cell [lindex $cg 2] has no pin $pin" }
        foreach e {rise fall} {
            set range [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]]
            if {[llength $range] != 2} { error "pin $pin: ${e}_capacitance_range is not two numbers" }
            dict set cap $pin ${e}_summary [dict create min [lindex $range 0] mean [liberty::attr $pg ${e}_capacitance] max [lindex $range 1]]
        }
    }
    set og [lindex [liberty::groups [liberty::children $cg] pin $output] 0]
    if {$og eq ""} { error "cell [lindex $cg 2] has no pin $output" }
    set groups {}
    foreach tg [liberty::groups [liberty::children $og] timing] {
        set pin [liberty::attr $tg related_pin]
        set w [liberty::attr $tg when ""]
        set state ""
        if {$w ne ""} {
            set state [resim::parse_when $w [lsearch -all -inline -not -exact $inputs $pin]]
            if {$state eq ""} { error "cell [lindex $cg 2]: the timing group from $pin has when '$w', no state of the other inputs" }
        }
        set tables {}
        foreach k {cell_rise rise_transition cell_fall fall_transition} { dict set tables $k [lib_table $tg $k] }
        lappend groups [dict create pin $pin sense [liberty::attr $tg timing_sense] state $state tables $tables]
    }
    return [dict create leakage $leak leakage_summary $summary capacitance $cap groups $groups]
}

# The same figures from a results dict (the project cell: its Liberty is judged by the views gate).
proc kc::results_figures {r} {
    set groups {}
    foreach pin [dict get $r inputs] { lappend groups {*}[liberty::timing_groups $pin [liberty::arcs_of_pin $r $pin]] }
    return [dict create leakage [dict get $r leakage] leakage_summary [dict get $r leakage_summary] \
        capacitance [dict get $r capacitance] groups $groups]
}

proc kc::groups_of {fig pin} {
    set out {}
    foreach g [dict get $fig groups] { if {[dict get $g pin] eq $pin} { lappend out $g } }
    return $out
}

# The report's ranking section (study.ranking): for each group of one function, each cell's area, and at
# each corner the three rankings, the leakage per state with its least, mean and greatest, the input
# capacitances and each input's delays at the table points. GROUPS and RANKINGS as kc::main makes them;
# FIGS cell -> corner -> figures (kc::results_figures, kc::liberty_figures).
proc kc::ranking_section {groups rankings figs results areas kits corners} {
    variable points
    set out "\n## Leakage ranking, as measured\n\n"
    append out "Every project cell of the specification's pins table and every built kit cell of its kit_cells table\n"
    append out "set beside one of them, ranked in groups of one function (the same ports and function): at each corner\n"
    append out "by the least state, the mean over the states and the greatest state, lowest first. The order is the\n"
    append out "measured one; no cell was named a winner beforehand. The figures are ranked as printed (0.01 pW):\n"
    append out "equal printed figures share a rank, and the next rank counts every cell before it (1, 1, 3).\n"
    append out "A project cell's figures are its characterization results (those flow/liberty.tcl writes to its\n"
    append out "Liberty); a kit cell's are read back from its kit Liberty file, re-simulated above. The least,\n"
    append out "mean and greatest are those of the states printed here (a kit Liberty's cell_leakage_power is the\n"
    append out "same mean, written to 6 digits).\n"
    dict for {key members} $groups {
        set ports [lindex $key 0]
        set first [lindex $members 0]
        set output [dict get $results $first [lindex $corners 0] output]
        set inputs [dict get $results $first [lindex $corners 0] inputs]
        set n [llength $members]
        append out "\n### [spec::value pins $first function] (ports $ports): [join $members {, }]\n\n"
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
            set states [dict keys [dict get $figs $first $corner leakage]]
            foreach c $members {
                if {[lsort [dict keys [dict get $figs $c $corner leakage]]] ne [lsort $states]} {
                    error "$c ($corner): leakage states [join [lsort [dict keys [dict get $figs $c $corner leakage]]] {, }], $first has [join [lsort $states] {, }]"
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
            append out "Each input's timing group without `when`: for an input the output follows in both senses, the\n"
            append out "non_unate group, which holds the greatest over the states.\n\n"
            append out "| arc | point |[join [lmap c $members {string cat " cell_rise $c | cell_fall $c |"}] {}]\n|---|---[string repeat |---|--- $n]|\n"
            foreach pin $inputs {
                set gs {}
                foreach c $members {
                    set g [lmap x [groups_of [dict get $figs $c $corner] $pin] {expr {[dict get $x state] eq "" ? $x : [continue]}}]
                    if {[llength $g] != 1} { error "$c ($corner): [llength $g] timing groups from $pin without `when`, want 1" }
                    dict set gs $c [lindex $g 0]
                }
                foreach pt $points {
                    lassign $pt i j
                    set row "| $pin -> $output | [expr {$uniform ? "[lindex $i1 $i], [lindex $i2 $j]" : "index_1\[$i\], index_2\[$j\]"}] |"
                    foreach c $members {
                        foreach kind {cell_rise cell_fall} { append row " [f %.4f [lindex [dict get $gs $c tables $kind] $i $j]] |" }
                    }
                    append out $row\n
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

proc kc::report {pairs kits results kitcells areas root kitfigs checks corners groups rankings figs} {
    variable points
    set out "# Project cells beside the kit's, as measured\n\n"
    append out "Made by `tclsh flow/kitcompare.tcl` at [git_line $root]. Every figure comes from the same ngspice\n"
    append out "benches (flow/char.tcl, bench/char_*.sp) on every cell: leakage as total power -sum(V*I) in each input\n"
    append out "state, input capacitance as charge/supply over a driver-shaped edge in each state of the other inputs,\n"
    append out "delays from input 50 % to output 50 % with a driver-shaped input edge.\n\n"
    append out "Netlists:\n"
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
    append out "the cell (from the pins table's function: each leakage state, each input's capacitance figures, every\n"
    append out "timing group with its sense and four tables), each once and nothing else.\n"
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
        append out "\n## $beside beside $kit\n\n### Area\n\n| cell | area (um2) | from |\n|---|---|---|\n"
        foreach c [list $beside $kit] { append out "| $c | [f %.4f [dict get $areas $c]] | [dict get $areas $c,from] |\n" }
        foreach corner $corners {
            set rp [dict get $results $beside $corner]
            set fp [results_figures $rp]
            set fk [dict get $kitfigs $kit $corner]
            set kl [dict get $kitcells $kit $corner]
            set inputs [dict get $rp inputs]
            append out "\n### Leakage per input state, $corner (pW)\n\n"
            append out "| state | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty |\n|---|---|---|---|---|\n"
            set klv {}
            foreach lp [liberty::groups [liberty::children $kl] leakage_power] { dict set klv [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
            if {[dict size [dict get $fk leakage]] != [dict size [dict get $fp leakage]]} { error "$kit ($corner): [dict size [dict get $fk leakage]] leakage states, $beside has [dict size [dict get $fp leakage]]" }
            dict for {w v} [dict get $fp leakage] {
                if {![dict exists $klv $w]} { error "the kit's Liberty ($corner) has no leakage group when $w" }
                if {![dict exists $fk leakage $w]} { error "$kit ($corner): its simulated Liberty has no leakage group when $w" }
                set kv [dict get $fk leakage $w]
                append out "| $w | [f %.2f $v] | [f %.2f $kv] | [f %.2f [dict get $klv $w]] | [f %.3f [expr {$kv / [dict get $klv $w]}]] |\n"
            }
            set sp [dict get $fp leakage_summary]; set sk [dict get $fk leakage_summary]
            set kls [char::leakage_summary $klv]
            foreach k {min mean max} {
                set note ""
                if {$k ne "mean"} { set note " ([dict get $sp ${k}_state] / [dict get $sk ${k}_state] / [dict get $kls ${k}_state])" }
                append out "| **$k**$note | [f %.2f [dict get $sp $k]] | [f %.2f [dict get $sk $k]] | [f %.2f [dict get $kls $k]] | [f %.3f [expr {[dict get $sk $k] / [dict get $kls $k]}]] |\n"
            }

            append out "\n### Input capacitance, $corner (fF): mean, and min..max over the states of the other inputs\n\n"
            append out "| pin | edge | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty (mean) |\n|---|---|---|---|---|---|\n"
            foreach pin $inputs {
                set kp [lindex [liberty::groups [liberty::children $kl] pin $pin] 0]
                if {$kp eq ""} { error "the kit's Liberty ($corner) has no pin $pin" }
                foreach e {rise fall} {
                    set a [dict get $fp capacitance $pin ${e}_summary]; set b [dict get $fk capacitance $pin ${e}_summary]
                    set lm [liberty::attr $kp ${e}_capacitance]
                    set lr [liberty::numbers [liberty::complex $kp ${e}_capacitance_range]]
                    append out "| $pin | $e | [capcell $a] | [capcell $b] | [f %.3f [expr {$lm * 1e3}]] ([f %.3f [expr {[lindex $lr 0] * 1e3}]]..[f %.3f [expr {[lindex $lr 1] * 1e3}]]) | [f %.3f [expr {[dict get $b mean] / $lm}]] |\n"
                }
            }

            append out "\n### Delays, $corner (ns), at table points (index_1 input slew ns, index_2 load pF)\n\n"
            append out "| timing group | point | cell_rise $beside | cell_rise $kit | cell_rise kit Liberty | cell_fall $beside | cell_fall $kit | cell_fall kit Liberty |\n|---|---|---|---|---|---|---|---|\n"
            set i1 [dict get $rp index_1]; set i2 [dict get $rp index_2]
            foreach pin $inputs {
                set gp [groups_of $fp $pin]
                set gk [groups_of $fk $pin]
                if {[llength $gp] != [llength $gk]} { error "$beside has [llength $gp] timing groups from $pin, $kit [llength $gk]" }
                foreach a $gp b $gk {
                    if {[group_label $a] ne [group_label $b]} { error "$beside and $kit have different timing groups: [group_label $a], [group_label $b]" }
                    set tg [kit_group $kl [dict get $rp output] $b]
                    if {[liberty::attr $tg timing_sense] ne [dict get $b sense]} {
                        error "$kit: the kit's Liberty says [liberty::attr $tg timing_sense] for [group_label $b]"
                    }
                    foreach pt $points {
                        lassign $pt i j
                        set row "| [group_label $a] | [lindex $i1 $i], [lindex $i2 $j] |"
                        foreach kind {cell_rise cell_fall} {
                            set lt [lib_table $tg $kind]
                            foreach v [list [lindex [dict get $a tables $kind] $i $j] [lindex [dict get $b tables $kind] $i $j] [lindex $lt $i $j]] {
                                append row " [f %.4f $v] |"
                            }
                        }
                        append out $row\n
                    }
                }
            }
            append out "\n[sanity $fk $inputs [dict get $rp output] $kl $corner]\n"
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

proc kc::capcell {s} {
    return "[f %.3f [expr {[dict get $s mean] * 1e3}]] ([f %.3f [expr {[dict get $s min] * 1e3}]]..[f %.3f [expr {[dict get $s max] * 1e3}]])"
}

# One line: simulated kit figures over the kit Liberty's, min..max ratio per entry type, every entry.
proc kc::sanity {fk inputs output kl corner} {
    set ratios {}
    set klv {}
    foreach lp [liberty::groups [liberty::children $kl] leakage_power] { dict set klv [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
    dict for {w v} [dict get $fk leakage] { dict lappend ratios leakage [expr {$v / [dict get $klv $w]}] }
    foreach pin $inputs {
        set kp [lindex [liberty::groups [liberty::children $kl] pin $pin] 0]
        foreach e {rise fall} { dict lappend ratios capacitance [expr {[dict get $fk capacitance $pin ${e}_summary mean] / [liberty::attr $kp ${e}_capacitance]}] }
        foreach g [groups_of $fk $pin] {
            set tg [kit_group $kl $output $g]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                set type [expr {[string match cell_* $kind] ? "delay" : "transition"}]
                foreach ra [dict get $g tables $kind] rb [lib_table $tg $kind] {
                    foreach x $ra y $rb { dict lappend ratios $type [expr {$x / $y}] }
                }
            }
        }
    }
    set parts {}
    foreach t {leakage capacitance delay transition} {
        set s [char::min_mean_max [dict get $ratios $t]]
        lappend parts "$t [f %.3f [dict get $s min]]..[f %.3f [dict get $s max]] (mean [f %.3f [dict get $s mean]], [llength [dict get $ratios $t]] entries)"
    }
    return "Sanity, $corner: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type\n(the kit's non_unate group without `when` repeats one state's tables; the project's holds the greatest over the states):\n[join $parts {; }]."
}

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

proc kc::main {argv} {
    set o [gate::opts $argv {spec}]
    if {[dict exists $o update] && [dict get $o update] ni {"" 0} && [dict get $o cell] ne ""} {
        gate::usage_stop "-update with -cell: the committed report covers every kit cell"
    }
    set build [dict get $o build]
    set root [dict get $o root]
    set cells [gate::cells $o]      ;# an empty pins table fails the gate
    set corners [gate::corners]     ;# so does an empty corners table
    # kits: each built kit cell -> the cells judged here that it is set beside; pairs: {kit beside ...}.
    set kits {}; set pairs {}
    dict for {kit besides} [kit_rows] {
        foreach b $besides {
            if {$b in $cells} { dict lappend kits $kit $b; lappend pairs $kit $b }
        }
    }
    if {![dict size $kits]} { error "the spec's kit_cells table has no built row[expr {[dict get $o cell] ne "" ? " beside [join $cells {, }]" : ""}]" }
    set jobs [expr {[dict exists $o jobs] ? [list -jobs [dict get $o jobs]] : {}}]
    set results {}; set kitcells {}; set areas {}
    # Each kit cell once, whatever the number of cells it is set beside.
    dict for {kit besides} $kits {
        char::cell_info $kit        ;# the beside cells' ports and function, one for all of them
        set fresh 1
        foreach c $corners { if {[catch {char::read_results $build $kit $c}]} { set fresh 0 } }
        if {!$fresh} { char_kit $o $kit $jobs }
        foreach corner $corners { dict set results $kit $corner [char::read_results $build $kit $corner] }
        foreach corner $corners {
            set kl [kc::kit_cell $corner $kit]
            # The kit's Liberty function must be the one the benches assumed.
            set func [liberty::attr [lindex [liberty::groups [liberty::children $kl] pin [dict get [char::cell_info $kit] output]] 0] function]
            foreach s [char::states [dict get [char::cell_info $kit] inputs]] {
                if {[liberty::eval_function $func $s] != [char::eval_function [char::cell_info $kit] $s]} {
                    error "$kit: the kit's Liberty function '$func' differs from [dict get [char::cell_info $kit] function] in state $s"
                }
            }
            dict set kitcells $kit $corner $kl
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
        set info [char::cell_info $kit]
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
            dict set kitfigs $kit $corner [liberty_figures $cg [dict get $info inputs] [dict get $info output]]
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
    # The leakage ranking of every cell: the project cells' figures from their results, the kit cells'
    # as read back from their Liberty files.
    set figs {}
    foreach c $cells { foreach corner $corners { dict set figs $c $corner [results_figures [dict get $results $c $corner]] } }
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
        set bad_report [catch {report $pairs $kits $results $kitcells $areas $root $kitfigs $checks $corners $groups $rankings $figs} text]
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
