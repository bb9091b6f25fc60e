# Sign-off timing of the routed scan-chain block with OpenSTA (`sta`), at every corner of the
# specification's `corners` table: the kit's and the project's Liberty of that corner, the routed netlist,
# the block's SDC and the SPEF that ORFS extracted with OpenRCX (one extraction, as the table's rc_set
# says). The SPEF is read once per corner (`read_spef -corner C`): OpenSTA reduces each net's parasitics
# with the pin capacitances of the Liberty it is read for, so one read without -corner would time every
# corner on nets reduced with the first corner's pins. Judges the worst setup and hold slack of each
# corner against the limits block_setup_slack_min_<corner> and block_hold_slack_min_<corner>, and the
# nets without parasitics against block_unannotated_nets_max.
#   tclsh flow/sta.tcl ?-results DIR? ?-sdc FILE? ?-libs DIR? ?-kit NAME? ?-build DIR? ?-scratch DIR? ?-spec FILE?
#     -results  ORFS results folder with 6_final.v and 6_final.spef (default: the block's ORFS run)
#     -sdc      the block's SDC (default build/block/<design>.sdc, written by flow/block.tcl)
#     -libs     the project's Liberty folder (default build/lib); -kit as in flow/block.tcl
#     -spec     another specification: it narrows the check (flow/gate.tcl), so the run needs a scratch
#               folder, -scratch DIR or a -build other than the repository's build/, and writes its
#               reports there; without one it stops with exit 2 and writes nothing.
# Writes REPORTS/timing.md, sta_run.tcl (the OpenSTA script), sta.log (its output) and sta_loaded.sdc
# (the constraints as OpenSTA holds them after reading); REPORTS is build/reports/block, or
# DIR/reports/block for a narrowed run. Last line of its output: "STA: pass ..." or
# "STA: fail <reason>"; exit 0 only on a pass.
# Sourced (tests), it only defines the sta:: procs.
source [file join [file dirname [info script]] block.tcl]
namespace eval sta {}

# The OpenSTA script. Each command is echoed as "@@ cmd ..." before it runs, so the log records what
# was really read; each report is framed by "@@ section NAME" and the run ends with "@@ done".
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
    append s "} msg\]} { puts \"@@ error \$msg\"; exit 1 }\nputs {@@ done}\n"
    return $s
}

# Splits OpenSTA's output into a dict: cmds (the echoed commands), sections (name -> lines), and
# problems (Warning/Error lines anywhere, a reported error, a missing end). Other lines outside the
# sections (the banner) are not judged.
proc sta::split_output {text} {
    set cmds {}; set sections {}; set problems {}; set cur ""; set done 0
    foreach line [split $text \n] {
        if {[regexp {^@@ cmd (.*)$} $line -> c]} { lappend cmds $c; set cur ""; continue }
        if {[regexp {^@@ section (.*)$} $line -> cur]} { dict set sections $cur {}; continue }
        if {[regexp {^@@ error (.*)$} $line -> e]} { lappend problems "OpenSTA error: $e"; continue }
        if {$line eq "@@ done"} { set done 1; set cur ""; continue }
        if {[regexp {^(Warning|Error)\M} $line]} { lappend problems $line; continue }
        if {$cur ne ""} { dict lappend sections $cur $line }
    }
    if {!$done} { lappend problems "OpenSTA did not reach the end of its script (crash or truncated output)" }
    return [dict create cmds $cmds sections $sections problems $problems]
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

# Judges the split output against the specification. Returns dict {rows failures annotation}; rows are
# {corner check worst_slack limit endpoint endpoints verdict}.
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
    return [dict create rows $rows failures $failures annotation $ann]
}

proc sta::report_md {o verdict} {
    set s "# Block timing (OpenSTA)\n\n"
    append s "Design [block::design]; netlist, SPEF from [dict get $o results] (the SPEF read once per corner,\
        read_spef -corner); SDC [dict get $o sdc].\n"
    append s "Setup includes recovery checks and hold includes removal checks (path group asynchronous).\n\n"
    append s "| corner | check | worst slack (ns) | limit (ns) | worst endpoint | endpoints timed | verdict |\n"
    append s "|---|---|---|---|---|---|---|\n"
    foreach r [dict get $verdict rows] { append s "| [join $r { | }] |\n" }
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
    set verdict [judge [split_output $text]]
    if {$code != 0} { dict lappend verdict failures "sta exited $code (see $log)" }
    set fh [open [file join $rep timing.md] w]; puts -nonewline $fh [report_md $o $verdict]; close $fh
    set f [dict get $verdict failures]
    if {[llength $f]} { error [join $f "; "] }
    set summary {}
    foreach r [dict get $verdict rows] {
        lassign $r c check s
        lappend summary "$check $c $s ns"
    }
    return "worst slack: [join $summary {, }]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sta::main $::argv} msg]} {
        puts "STA: fail [string map {\n { | }} $msg]"
        exit 1
    }
    puts "STA: pass $msg"
}
