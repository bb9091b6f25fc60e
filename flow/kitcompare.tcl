# Kit comparison (gate kitcompare): the same benches (flow/char.tcl) on each kit cell of the spec's
# kit_cells table (status built) and on the project cell beside it, at every corner, side by side in
# build/reports/comparison.md: area, leakage per input state with its min, mean and max, the leakage
# ranking as measured, input capacitances, delays at a few table points; and the kit's own Liberty
# beside the simulated kit cell as a sanity row.
#   tclsh flow/kitcompare.tcl ?-jobs N? ?-build DIR? ?-update?
#     Runs tclsh flow/char.tcl -kit K for a kit cell whose results are missing or stale (made from another
#     netlist, benches or flow/charlib.tcl); the project cells' results come from the char stage.
#     -update   also copies the report to docs/comparison.md (the committed copy)
# Fails on a missing or stale result, a kit Liberty figure not found, or a kit cell the spec does not
# name.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] liberty.tcl]

namespace eval kc {
    # Table points shown for delays (0-based index_1, index_2).
    variable points {{0 0} {3 3} {6 6}}
}

proc kc::f {fmt x} { return [format $fmt $x] }

# Cells ordered by mean leakage, lowest first: {cell mean ...} -> list of {cell mean}.
proc kc::ranking {means} {
    set pairs {}
    dict for {c m} $means { lappend pairs [list $c $m] }
    return [lsort -real -index 1 $pairs]
}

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

proc kc::report {pairs results kitcells areas root} {
    variable points
    set corners [char::corners]
    set out "# Project cells beside the kit's, as measured\n\n"
    append out "Made by `tclsh flow/kitcompare.tcl` at [git_line $root]. Every figure comes from the same ngspice\n"
    append out "benches (flow/char.tcl, bench/char_*.sp) on both cells: leakage as total power -sum(V*I) in each input\n"
    append out "state, input capacitance as charge/supply over a driver-shaped edge in each state of the other inputs,\n"
    append out "delays from input 50 % to output 50 % with a driver-shaped input edge.\n\n"
    append out "Netlists:\n"
    foreach {kit beside} $pairs {
        foreach c [list $beside $kit] {
            set nl [dict get $results $c [lindex $corners 0] netlist]
            set how [expr {[dict get $nl source] eq "extracted" ? "Magic R+C extraction (flow/pex.tcl)" : "given on the command line, not extracted"}]
            append out "- $c: [rel [dict get $nl path]] ($how)\n"
        }
    }
    append out "\nCorners: [join [lmap c $corners {set ci [char::corner_info $c]; string cat "$c ([dict get $ci section], [dict get $ci supply] V, [dict get $ci temp] C)"}] {, }].\n"
    foreach {kit beside} $pairs {
        append out "\n## $beside beside $kit\n\n### Area\n\n| cell | area (um2) | from |\n|---|---|---|\n"
        foreach c [list $beside $kit] { append out "| $c | [f %.4f [dict get $areas $c]] | [dict get $areas $c,from] |\n" }
        foreach corner $corners {
            set rp [dict get $results $beside $corner]
            set rk [dict get $results $kit $corner]
            set kl [dict get $kitcells $kit $corner]
            append out "\n### Leakage per input state, $corner (pW)\n\n"
            append out "| state | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty |\n|---|---|---|---|---|\n"
            set klv {}
            foreach lp [liberty::groups [liberty::children $kl] leakage_power] { dict set klv [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
            dict for {w v} [dict get $rp leakage] {
                if {![dict exists $klv $w]} { error "the kit's Liberty ($corner) has no leakage group when $w" }
                set kv [dict get $rk leakage $w]
                append out "| $w | [f %.2f $v] | [f %.2f $kv] | [f %.2f [dict get $klv $w]] | [f %.3f [expr {$kv / [dict get $klv $w]}]] |\n"
            }
            set sp [dict get $rp leakage_summary]; set sk [dict get $rk leakage_summary]
            set kls [char::leakage_summary $klv]
            foreach k {min mean max} {
                set note ""
                if {$k ne "mean"} { set note " ([dict get $sp ${k}_state] / [dict get $sk ${k}_state] / [dict get $kls ${k}_state])" }
                append out "| **$k**$note | [f %.2f [dict get $sp $k]] | [f %.2f [dict get $sk $k]] | [f %.2f [dict get $kls $k]] | [f %.3f [expr {[dict get $sk $k] / [dict get $kls $k]}]] |\n"
            }
            append out "\nLeakage ranking at $corner, by mean over the states, lowest first, as measured:"
            set i 0
            foreach pair [ranking [dict create $beside [dict get $sp mean] $kit [dict get $sk mean]]] {
                append out " [incr i]. [lindex $pair 0] ([f %.2f [lindex $pair 1]] pW)"
            }
            append out ".\n"

            append out "\n### Input capacitance, $corner (fF): mean, and min..max over the states of the other inputs\n\n"
            append out "| pin | edge | $beside | $kit | $kit, kit Liberty | kit simulated / kit Liberty (mean) |\n|---|---|---|---|---|---|\n"
            foreach pin [dict get $rp inputs] {
                set kp [lindex [liberty::groups [liberty::children $kl] pin $pin] 0]
                if {$kp eq ""} { error "the kit's Liberty ($corner) has no pin $pin" }
                foreach e {rise fall} {
                    set a [dict get $rp capacitance $pin ${e}_summary]; set b [dict get $rk capacitance $pin ${e}_summary]
                    set lm [liberty::attr $kp ${e}_capacitance]
                    set lr [liberty::numbers [liberty::complex $kp ${e}_capacitance_range]]
                    append out "| $pin | $e | [capcell $a] | [capcell $b] | [f %.3f [expr {$lm * 1e3}]] ([f %.3f [expr {[lindex $lr 0] * 1e3}]]..[f %.3f [expr {[lindex $lr 1] * 1e3}]]) | [f %.3f [expr {[dict get $b mean] / $lm}]] |\n"
                }
            }

            append out "\n### Delays, $corner (ns), at table points (index_1 input slew ns, index_2 load pF)\n\n"
            append out "| timing group | point | cell_rise $beside | cell_rise $kit | cell_rise kit Liberty | cell_fall $beside | cell_fall $kit | cell_fall kit Liberty |\n|---|---|---|---|---|---|---|---|\n"
            set i1 [dict get $rp index_1]; set i2 [dict get $rp index_2]
            foreach pin [dict get $rp inputs] {
                set gk [liberty::timing_groups $pin [liberty::arcs_of_pin $rk $pin]]
                set gp [liberty::timing_groups $pin [liberty::arcs_of_pin $rp $pin]]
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
            append out "\n[sanity $rk $kl $corner]\n"
        }
    }
    append out "\nNot compared here: internal (switching) power, which flow/char.tcl does not characterize.\n"
    return $out
}

proc kc::capcell {s} {
    return "[f %.3f [expr {[dict get $s mean] * 1e3}]] ([f %.3f [expr {[dict get $s min] * 1e3}]]..[f %.3f [expr {[dict get $s max] * 1e3}]])"
}

# One line: simulated kit figures over the kit Liberty's, min..max ratio per entry type, every entry.
proc kc::sanity {rk kl corner} {
    set ratios {}
    set klv {}
    foreach lp [liberty::groups [liberty::children $kl] leakage_power] { dict set klv [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
    dict for {w v} [dict get $rk leakage] { dict lappend ratios leakage [expr {$v / [dict get $klv $w]}] }
    foreach pin [dict get $rk inputs] {
        set kp [lindex [liberty::groups [liberty::children $kl] pin $pin] 0]
        foreach e {rise fall} { dict lappend ratios capacitance [expr {[dict get $rk capacitance $pin ${e}_summary mean] / [liberty::attr $kp ${e}_capacitance]}] }
        foreach g [liberty::timing_groups $pin [liberty::arcs_of_pin $rk $pin]] {
            set tg [kit_group $kl [dict get $rk output] $g]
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
    return "Sanity, $corner: the simulated kit cell over the kit's own Liberty, least..greatest ratio per entry type\n(the kit's non_unate group without `when` repeats one state's tables; ours holds the greatest over the states):\n[join $parts {; }]."
}

proc kc::main {argv} {
    set o [gate::opts $argv]
    set build [dict get $o build]
    set root [dict get $o root]
    set pairs {}
    foreach r [spec::table kit_cells] {
        if {[dict get $r status] eq "built"} { lappend pairs [dict get $r kit_cell] [dict get $r beside] }
    }
    if {![llength $pairs]} { error "the spec's kit_cells table has no built row" }
    set corners [char::corners]
    set jobs [expr {[dict exists $o jobs] ? [list -jobs [dict get $o jobs]] : {}}]
    set results {}; set kitcells {}; set areas {}
    foreach {kit beside} $pairs {
        char::cell_info $kit
        set fresh 1
        foreach c $corners { if {[catch {char::read_results $build $kit $c}]} { set fresh 0 } }
        if {!$fresh} {
            puts "characterizing $kit (no fresh results): tclsh flow/char.tcl -kit $kit $jobs"
            flush stdout
            lassign [gate::run [info nameofexecutable] [file join $root flow char.tcl] -kit $kit -build $build {*}$jobs] code out
            puts $out
            if {$code != 0} { error "flow/char.tcl -kit $kit failed: [lindex [split [string trim $out] \n] end]" }
        }
        foreach c [list $beside $kit] {
            foreach corner $corners { dict set results $c $corner [char::read_results $build $c $corner] }
        }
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
        dict set areas $beside [char::lef_area [file join $build cells $beside $beside.lef] $beside]
        dict set areas $beside,from "its LEF (build/cells/$beside/$beside.lef)"
        dict set areas $kit [char::lef_area [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] $kit]
        dict set areas $kit,from "the kit's LEF"
    }
    set text [report $pairs $results $kitcells $areas $root]
    set path [file join $build reports comparison.md]
    char::write_text $path $text
    puts "wrote $path"
    if {[dict exists $o update]} {
        char::write_text [file join $root docs comparison.md] $text
        puts "copied it to [file join $root docs comparison.md]"
    }
    return "[expr {[llength $pairs] / 2}] kit cell(s) beside the project's at [llength $corners] corners: [kc::rel $path]"
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {kc::main $::argv} msg]} { gate::fail kitcompare $msg }
    gate::pass kitcompare $msg
}
