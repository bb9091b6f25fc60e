# Sign-off timing of the routed scan-chain block with OpenSTA (`sta`), at every corner of the
# specification's `corners` table: the kit's and the project's Liberty of that corner, the routed netlist,
# the block's SDC and the SPEF that ORFS extracted with OpenRCX (one extraction, as the table's rc_set
# says). The SPEF is read once per corner (`read_spef -corner C`): OpenSTA reduces each net's parasitics
# with the pin capacitances of the Liberty it is read for, so one read without -corner would time every
# corner on nets reduced with the first corner's pins. Judges the worst setup and hold slack of each
# corner against the limits block_setup_slack_min_<corner> and block_hold_slack_min_<corner>, and the
# nets without parasitics against block_unannotated_nets_max; and at every corner, for each cell of the
# pins table with a three_state input, that each of its four arcs from that input to its output (enable
# Z->1 and Z->0, disable 0->Z and 1->Z) is timed: a path through it is reported.
#   tclsh flow/sta.tcl ?-results DIR? ?-sdc FILE? ?-libs DIR? ?-kit NAME? ?-build DIR? ?-scratch DIR? ?-spec FILE?
#     -results  ORFS results folder with 6_final.v and 6_final.spef (default: the block's ORFS run)
#     -sdc      the block's SDC (default build/block/<design>.sdc, written by flow/block.tcl)
#     -libs     the project's Liberty folder (default build/lib); -kit as in flow/block.tcl
#     -spec     another specification: it narrows the check (flow/gate.tcl), so the run needs a scratch
#               folder, -scratch DIR or a -build other than the repository's build/, and writes its
#               reports there; without one it stops with exit 2 and writes nothing.
# OpenSTA's output must hold no warning and no error, but one: "Warning 1210: LIB line N, missing
# rise_transition." (and fall_transition) at the first line of a three_state_disable group of the project's
# Liberty, which the specification's Liberty form writes without transition tables (sta::disable_group_lines);
# timing.md lists each one taken so.
# Writes REPORTS/timing.md, sta_run.tcl (the OpenSTA script), sta.log (its output) and sta_loaded.sdc
# (the constraints as OpenSTA holds them after reading); REPORTS is build/reports/block, or
# DIR/reports/block for a narrowed run. Last line of its output: "STA: pass ..." or
# "STA: fail <reason>"; exit 0 only on a pass.
# Sourced (tests), it only defines the sta:: procs.
source [file join [file dirname [info script]] block.tcl]
# The Liberty reader's list of three_state_disable groups (liberty::disable_group_lines), the one the char
# gate's OpenSTA check uses too.
if {[info commands ::liberty::disable_group_lines] eq ""} { source [file join [file dirname [info script]] liberty.tcl] }
namespace eval sta {}

namespace eval sta {
    # The four three-state arcs from the enable pin to the output, each as the edges OpenSTA times: the
    # enable pin's edge (rise turns the output off: the pins table's three_state input is active high
    # for "off") and the output's (a disable's 0->Z is its cell_rise, 1->Z its cell_fall, as the
    # specification's Liberty form gives them).
    variable three_state_arcs {
        enable_rise  {fall rise "enable Z->1"}
        enable_fall  {fall fall "enable Z->0"}
        disable_rise {rise rise "disable 0->Z"}
        disable_fall {rise fall "disable 1->Z"}
    }
}

# The cells of the pins table with a three_state input: list of {cell enable output}.
proc sta::three_state_cells {} {
    set out {}
    foreach cell [spec::cells] {
        set f [spec::cell_function $cell]
        if {[dict get $f three_state] ne ""} { lappend out [list $cell [dict get $f three_state] [dict get $f output]] }
    }
    return $out
}

# The OpenSTA script. Each command is echoed as "@@ cmd ..." before it runs, so the log records what
# was really read; each report is framed by "@@ section NAME" and the run ends with "@@ done". After the
# setup and hold reports, for every corner, every three-state cell of the pins table and each of its four
# arcs (three_state_arcs), the worst setup path through that edge of the enable pin and that edge of the
# output of the cell's instances ("@@ section three_state CORNER CELL ARC"; "No instance of CELL." when
# the block has none).
proc sta::script {o} {
    set cmds {}
    lappend cmds [list define_corners {*}[spec::corners]]
    foreach c [spec::corners] {
        lappend cmds [list read_liberty -corner $c [block::kit_liberty [dict get $o kit] $c]]
        lappend cmds [list read_liberty -corner $c [block::project_liberty [dict get $o libs] $c]]
    }
    set r [dict get $o results]
    lappend cmds [list read_verilog [block::need [file join $r 6_final.v] "routed netlist"]]
    lappend cmds [list link_design [block::design]]
    lappend cmds [list read_sdc [block::need [dict get $o sdc] SDC]]
    # The clock tree is built: time it as routed, not as an ideal clock.
    lappend cmds {set_propagated_clock [all_clocks]}
    set spef [block::need [file join $r 6_final.spef] SPEF]
    foreach c [spec::corners] { lappend cmds [list read_spef -corner $c $spef] }
    lappend cmds [list write_sdc -no_timestamp [dict get $o loaded_sdc]]
    set s "# Written by flow/sta.tcl; run with: sta -no_init -exit <this file>\n"
    append s "if {\[catch {\n"
    foreach c $cmds { append s "  puts [list "@@ cmd $c"]\n  $c\n" }
    append s "  puts {@@ section annotation}\n  report_parasitic_annotation -report_unannotated\n"
    append s "  puts {@@ section check_setup}\n  check_setup -verbose\n"
    foreach c [spec::corners] {
        foreach {check delay} $block::timing_checks {
            append s "  puts {@@ section $check $c}\n"
            append s "  report_checks -corner $c -path_delay $delay -format end -group_path_count 100000\
                -endpoint_path_count 1 -digits 4\n"
        }
    }
    if {[llength [three_state_cells]]} {
        # The pins of a cell's instances by the cell's pin name (instance names hold brackets, which
        # get_pins would read as a pattern).
        append s "  proc cell_pins {cell pin} {\n"
        append s "    set cells \[get_cells -quiet -filter \"ref_name == \$cell\" *\]\n"
        append s "    if {!\[llength \$cells\]} { return {} }\n"
        append s "    set out {}\n"
        append s "    foreach p \[get_pins -of_objects \$cells\] { if {\[get_property \$p lib_pin_name\] eq \$pin} { lappend out \$p } }\n"
        append s "    return \$out\n  }\n"
        foreach c [spec::corners] {
            foreach t [three_state_cells] {
                lassign $t cell en out
                foreach {arc edges} $sta::three_state_arcs {
                    lassign $edges en_edge out_edge
                    append s "  puts {@@ section three_state $c $cell $arc}\n"
                    append s "  set en_pins \[cell_pins $cell $en\]; set out_pins \[cell_pins $cell $out\]\n"
                    append s "  if {!\[llength \$en_pins\] || !\[llength \$out_pins\]} { puts {No instance of $cell.} } else {\n"
                    append s "    report_checks -corner $c -path_delay max -${en_edge}_through \$en_pins -${out_edge}_through \$out_pins\
                        -format full -fields {input_pins} -digits 4\n  }\n"
                }
            }
        }
    }
    append s "} msg\]} { puts \"@@ error \$msg\"; exit 1 }\nputs {@@ done}\n"
    return $s
}

# The lines of the Liberty file PATH (counted from 1) that open a three_state_disable timing group (its
# "timing () {" line). The specification's Liberty form leaves that group without transition tables
# (liberty table, three_state_arcs), and OpenSTA's Liberty reader warns at that line for each one missing:
#   Warning 1210: PATH line N, missing rise_transition.   (and fall_transition)
proc sta::disable_group_lines {path} { return [liberty::disable_group_lines $path] }

# Splits OpenSTA's output into a dict: cmds (the echoed commands), sections (name -> lines), problems
# (Warning/Error lines anywhere, a reported error, a missing end) and allowed (the warnings ALLOWED
# names: a dict Liberty path -> lines of its three_state_disable groups, sta::disable_group_lines, where
# OpenSTA's "Warning 1210: PATH line N, missing rise_transition." / "fall_transition." is the form of the
# specification, not a problem). Other lines outside the sections (the banner) are not judged.
proc sta::split_output {text {allowed {}}} {
    set cmds {}; set sections {}; set problems {}; set cur ""; set done 0; set ok {}
    set norm {}
    dict for {f lines} $allowed { dict set norm [file normalize $f] $lines }
    foreach line [split $text \n] {
        if {[regexp {^@@ cmd (.*)$} $line -> c]} { lappend cmds $c; set cur ""; continue }
        if {[regexp {^@@ section (.*)$} $line -> cur]} { dict set sections $cur {}; continue }
        if {[regexp {^@@ error (.*)$} $line -> e]} { lappend problems "OpenSTA error: $e"; continue }
        if {$line eq "@@ done"} { set done 1; set cur ""; continue }
        if {[regexp {^Warning 1210: (.*) line (\d+), missing (rise|fall)_transition\.$} $line -> f n]
                && [dict exists $norm [file normalize $f]] && $n in [dict get $norm [file normalize $f]]} {
            lappend ok $line; continue
        }
        if {[regexp {^(Warning|Error)\M} $line]} { lappend problems $line; continue }
        if {$cur ne ""} { dict lappend sections $cur $line }
    }
    if {!$done} { lappend problems "OpenSTA did not reach the end of its script (crash or truncated output)" }
    return [dict create cmds $cmds sections $sections problems $problems allowed $ok]
}

# Endpoints of one `report_checks -format end` section: list of dicts {endpoint cell group slack}.
# Any line that is not a known frame line or an endpoint row is an error.
proc sta::parse_checks {lines} {
    set out {}; set group ""
    foreach line $lines {
        set t [string trim $line]
        if {$t eq "" || [regexp {^-+$} $t] || [regexp {^Required\s+Actual$} $t]
            || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $t]} continue
        if {[regexp {^(max|min)_delay/(setup|hold) group (\S+)$} $t -> - - group]} continue
        if {[regexp {^(\S+) \(([^)]*)\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} \
                $t -> ep cell req act slack verdict]} {
            if {$group eq ""} { error "endpoint row before any path group: $t" }
            if {![string is double -strict $slack]} { error "unparsed slack: $t" }
            lappend out [dict create endpoint $ep cell $cell group $group slack $slack]
            continue
        }
        error "unparsed line in timing report: $t"
    }
    return $out
}

# The entry with the least slack (the worst); an empty list is an error.
proc sta::worst {entries} {
    if {![llength $entries]} { error "no timed endpoint" }
    set w [lindex $entries 0]
    foreach e [lrange $entries 1 end] {
        if {[dict get $e slack] < [dict get $w slack]} { set w $e }
    }
    return $w
}

# Counts of drivers without parasitics from `report_parasitic_annotation -report_unannotated`:
# dict {unannotated N partial N names {...}}.
proc sta::parse_annotation {lines} {
    set u ""; set p ""; set names {}
    foreach line $lines {
        set t [string trim $line]
        if {$t eq ""} continue
        if {[regexp {^Found (\d+) unannotated drivers\.$} $t -> n]} { set u $n; continue }
        if {[regexp {^Found (\d+) partially unannotated drivers\.$} $t -> n]} { set p $n; continue }
        if {[regexp {^\S+$} $t]} { lappend names $t; continue }
        error "unparsed line in parasitic annotation report: $t"
    }
    if {$u eq "" || $p eq ""} { error "parasitic annotation report without its counts" }
    return [dict create unannotated $u partial $p names $names]
}

# One three-state section (sta::script): the single path OpenSTA reports through the enable pin EN of
# CELL at the edge EN_EDGE and its output OUT at OUT_EDGE (rise/fall), in `report_checks -format full
# -fields {input_pins}`. Returns dict {startpoint endpoint instance en_arrival out_arrival slack}. Errors:
# "No paths found." (the arc is not timed), no instance, a path whose step through CELL is not EN then
# OUT at those edges, a second path, a line of another form.
proc sta::parse_three_state {lines cell en out en_edge out_edge} {
    set mark [dict create rise ^ fall v]
    set want_en [dict get $mark $en_edge]; set want_out [dict get $mark $out_edge]
    set rows {}; set head {}; set slack ""; set paths 0
    foreach line $lines {
        set t [string trim $line]
        if {$t eq "" || [regexp {^-+$} $t] || [regexp {^Delay\s+Time\s+Description$} $t]} continue
        if {$t eq "No paths found."} { error "no path through $en ($en_edge) and $out ($out_edge) of $cell: the arc is not timed" }
        if {$t eq "No instance of $cell."} { error "the block has no instance of $cell" }
        if {[regexp {^(Startpoint|Endpoint|Path Group|Path Type|Corner): (.*)$} $t -> k v]} {
            if {$k eq "Startpoint" && [incr paths] > 1} { error "more than one path reported" }
            dict set head $k $v
            continue
        }
        if {[regexp {^(-?[0-9.]+)\s+(-?[0-9.]+)\s+([\^v])\s+(\S+) \(([^)]*)\)$} $t -> d at edge pin master]} {
            lappend rows [list $pin $master $edge $at]
            continue
        }
        if {[regexp {^(-?[0-9.]+)\s+(-?[0-9.]+)\s+(\S.*)$} $t]} continue
        if {[regexp {^(-?[0-9.]+)\s+data (arrival|required) time$} $t]} continue
        if {[regexp {^(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)$} $t -> slack]} continue
        error "unparsed line in a three-state path report: $t"
    }
    if {!$paths} { error "no path reported through $en and $out of $cell" }
    foreach k {Startpoint Endpoint} { if {![dict exists $head $k]} { error "path report without its $k" } }
    if {$slack eq ""} { error "path report without its slack" }
    set found ""
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        lassign [lindex $rows $i] pin master edge at
        lassign [lindex $rows [expr {$i + 1}]] pin2 master2 edge2 at2
        if {$master ne $cell || ![regexp "^(.+)/$en\$" $pin -> inst]} continue
        if {$master2 ne $cell || $pin2 ne "$inst/$out"} {
            error "the path leaves $pin ($cell) for $pin2 ($master2), not for $inst/$out"
        }
        if {$edge ne $want_en || $edge2 ne $want_out} {
            error "the path goes through $pin $edge and $pin2 $edge2, not $want_en and $want_out"
        }
        set found [dict create startpoint [lindex [dict get $head Startpoint] 0] endpoint [lindex [dict get $head Endpoint] 0] \
            instance $inst en_arrival $at out_arrival $at2 slack $slack]
        break
    }
    if {$found eq ""} { error "the path does not go through $en of an instance of $cell" }
    return $found
}

# Judges the split output against the specification. Returns dict {rows failures annotation three_state};
# rows are {corner check worst_slack limit endpoint endpoints verdict}; three_state rows {corner cell arc
# through startpoint endpoint slack verdict}, one per corner, three-state cell and arc (a section
# missing or without the arc's path fails).
proc sta::judge {parsed} {
    set failures [dict get $parsed problems]
    set sections [dict get $parsed sections]
    set rows {}
    set ann {}
    if {![dict exists $sections annotation]} {
        lappend failures "no parasitic annotation report"
    } elseif {[catch {set ann [parse_annotation [dict get $sections annotation]]} e]} {
        lappend failures $e
    } else {
        set n [expr {[dict get $ann unannotated] + [dict get $ann partial]}]
        set max [spec::limit block_unannotated_nets_max]
        if {$n > $max} {
            lappend failures "$n drivers without full parasitics (limit block_unannotated_nets_max $max): [lrange [dict get $ann names] 0 9]"
        }
    }
    if {![dict exists $sections check_setup]} {
        lappend failures "no check_setup report"
    } else {
        set msgs [lsearch -all -inline -not -regexp [dict get $sections check_setup] {^\s*$}]
        if {[llength $msgs]} { lappend failures "check_setup: [join $msgs { | }]" }
    }
    foreach c [spec::corners] {
        foreach check [dict keys $block::timing_checks] {
            set name "$check $c"
            set limit [spec::limit block_${check}_slack_min_$c]
            if {![dict exists $sections $name]} { lappend failures "no $check report at corner $c"; continue }
            if {[catch {
                set entries [parse_checks [dict get $sections $name]]
                set w [worst $entries]
            } e]} {
                lappend failures "$check at $c: $e"; continue
            }
            set s [dict get $w slack]
            set ok [expr {$s >= $limit}]
            if {!$ok} { lappend failures "$check slack $s ns at $c below the limit $limit ns ([dict get $w endpoint])" }
            lappend rows [list $c $check $s $limit [dict get $w endpoint] [llength $entries] [expr {$ok ? "pass" : "FAIL"}]]
        }
    }
    set ts_rows {}
    foreach c [spec::corners] {
        foreach t [three_state_cells] {
            lassign $t cell en out
            foreach {arc edges} $sta::three_state_arcs {
                lassign $edges en_edge out_edge label
                set name "three_state $c $cell $arc"
                if {![dict exists $sections $name]} {
                    lappend failures "no three-state report of $cell $label at corner $c"
                    lappend ts_rows [list $c $cell $label - - - - "FAIL (no report)"]
                    continue
                }
                if {[catch {parse_three_state [dict get $sections $name] $cell $en $out $en_edge $out_edge} p]} {
                    lappend failures "three-state arc $label of $cell at $c: $p"
                    lappend ts_rows [list $c $cell $label - - - - "FAIL ($p)"]
                    continue
                }
                lappend ts_rows [list $c $cell $label "[dict get $p instance]/$en -> [dict get $p instance]/$out" \
                    [dict get $p startpoint] [dict get $p endpoint] [dict get $p slack] timed]
            }
        }
    }
    return [dict create rows $rows failures $failures annotation $ann three_state $ts_rows]
}

proc sta::report_md {o verdict} {
    set s "# Block timing (OpenSTA)\n\n"
    append s "Design [block::design]; netlist, SPEF from [dict get $o results] (the SPEF read once per corner,\
        read_spef -corner); SDC [dict get $o sdc].\n"
    append s "Setup includes recovery checks and hold includes removal checks (path group asynchronous).\n\n"
    append s "| corner | check | worst slack (ns) | limit (ns) | worst endpoint | endpoints timed | verdict |\n"
    append s "|---|---|---|---|---|---|---|\n"
    foreach r [dict get $verdict rows] { append s "| [join $r { | }] |\n" }
    set ts [expr {[dict exists $verdict three_state] ? [dict get $verdict three_state] : {}}]
    append s "\nThree-state arcs: for each corner, each cell of the pins table with a three_state input and each\
        arc from that input to the output, the worst setup path through that edge of the input and that edge of\
        the output of the cell's instances (report_checks -rise_through/-fall_through). An arc without a\
        path is not timed and fails.\n\n"
    append s "| corner | cell | arc | through | startpoint | endpoint | slack (ns) | verdict |\n|---|---|---|---|---|---|---|---|\n"
    foreach r $ts { append s "| [join $r { | }] |\n" }
    if {![llength $ts]} { append s "\n(no three-state cell in the pins table)\n" }
    set ok [expr {[dict exists $verdict allowed] ? [dict get $verdict allowed] : {}}]
    append s "\nOpenSTA's warnings taken as the specification's form: [llength $ok]"
    if {[llength $ok]} {
        append s " (\"missing rise_transition.\" / \"missing fall_transition.\" at the first line of a three_state_disable\
            group of the project's Liberty, which the specification's Liberty form writes without transition tables):\n"
        foreach w $ok { append s "- $w\n" }
    } else {
        append s ".\n"
    }
    set ann [dict get $verdict annotation]
    if {[dict size $ann]} {
        append s "\nDrivers without parasitics: [dict get $ann unannotated], partially annotated:\
            [dict get $ann partial] (limit block_unannotated_nets_max [spec::limit block_unannotated_nets_max]).\n"
    } else {
        append s "\nParasitic annotation: not read.\n"
    }
    set f [dict get $verdict failures]
    append s "\nResult: [expr {[llength $f] ? "FAIL" : "pass"}]\n"
    foreach x $f { append s "- $x\n" }
    return $s
}

# Reads back the table of a timing.md: dict "corner check" -> dict {slack limit endpoint endpoints verdict}.
proc sta::timing_rows {file} {
    set fh [open [block::need $file "timing report"]]; set text [read $fh]; close $fh
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^\| (\S+) \| (setup|hold) \| (\S+) \| (\S+) \| (\S+) \| (\d+) \| (pass|FAIL) \|$} $line \
                -> c check s limit ep n v]} continue
        dict set rows "$c $check" [dict create slack $s limit $limit endpoint $ep endpoints $n verdict $v]
    }
    if {![dict size $rows]} { error "timing report $file has no result rows" }
    return $rows
}

proc sta::main {argv} {
    set o [gate::opts $argv {spec}]
    set build [dict get $o build]
    # The tables it reads (corners, limits), checked before OpenSTA starts (flow/block.tcl).
    set bad [block::timing_spec_problems]
    if {[llength $bad]} { error "specification: [join $bad {; }]" }
    foreach {k v} [list results [block::results_dir $build] libs [file join $build lib] \
            kit $block::default_kit sdc [file join [block::work $build] [block::design].sdc]] {
        if {![dict exists $o $k]} { dict set o $k $v }
    }
    foreach k {results libs sdc} { dict set o $k [file normalize [dict get $o $k]] }
    # Beside the verdict folder gate::opts chose: build/reports/block, or DIR/reports/block for a narrowed run.
    set rep [gate::reports block]
    dict set o loaded_sdc [file join $rep sta_loaded.sdc]
    file delete -force [file join $rep timing.md] [dict get $o loaded_sdc]
    set sta [auto_execok sta]
    if {$sta eq ""} { error "tool 'sta' is not on PATH" }
    set script [file join $rep sta_run.tcl]
    set fh [open $script w]; puts -nonewline $fh [script $o]; close $fh
    set log [file join $rep sta.log]
    set code [block::run_logged $log {*}$sta -no_init -exit $script]
    set fh [open $log]; set text [read $fh]; close $fh
    # The project's Liberty files as sta::script reads them, each with its three_state_disable groups.
    set allowed {}
    foreach c [spec::corners] {
        set f [block::project_liberty [dict get $o libs] $c]
        dict set allowed $f [disable_group_lines $f]
    }
    set parsed [split_output $text $allowed]
    set verdict [judge $parsed]
    dict set verdict allowed [dict get $parsed allowed]
    if {$code != 0} { dict lappend verdict failures "sta exited $code (see $log)" }
    set fh [open [file join $rep timing.md] w]; puts -nonewline $fh [report_md $o $verdict]; close $fh
    set f [dict get $verdict failures]
    if {[llength $f]} { error [join $f "; "] }
    set summary {}
    foreach r [dict get $verdict rows] {
        lassign $r c check s
        lappend summary "$check $c $s ns"
    }
    set ts [dict get $verdict three_state]
    return "worst slack: [join $summary {, }]; three-state arcs timed: [llength $ts] ([llength [three_state_cells]] cells x 4 arcs x [llength [spec::corners]] corners)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sta::main $::argv} msg]} {
        puts "STA: fail [string map {\n { | }} $msg]"
        exit 1
    }
    puts "STA: pass $msg"
}
