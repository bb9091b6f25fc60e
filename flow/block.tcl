# Gate `block`: the scan-chain block (block/) with its test bus of tri-state inverters, flattened by Yosys
# (block::flatten: two drivers on a net fail ORFS's own synthesis) and checked for two drivers on at once
# (block::judge_bus), placed and routed by ORFS on the platform ihp-sg13g2, then the kit's KLayout DRC and
# LVS on a copy of the merged GDS, then OpenSTA at every corner of the specification (flow/sta.tcl, which
# also times the three-state arcs). Steps in order: netlist, orfs, cells, bus, pin_access, drc, lvs, sta
# (block/README.md). The sta step passes only when OpenSTA's output holds no warning and no error but
# one: OpenSTA 3.1.0's "Warning 1210: LIB line N, missing rise_transition." (and fall_transition) at the
# first line of each three_state_disable group of the project's Liberty, which the specification's
# Liberty form writes without transition tables (liberty table, row three_state_arcs); flow/sta.tcl
# takes it at those lines only and lists each one in timing.md.
#   tclsh flow/block.tcl ?-cells DIR? ?-libs DIR? ?-kit NAME? ?-build DIR? ?-spec FILE -scratch DIR?
#     -cells  folder holding <cell>/<cell>.gds, .lef, .cdl for every cell of the spec's `pins` table
#             (default build/cells)
#     -libs   folder holding the project's Liberty of each corner (default build/lib)
#     -kit    the kit's folder under $PDK_ROOT (default ihp-sg13g2)
#     -spec   another specification: it narrows the check (flow/gate.tcl), so the verdict goes under
#             -scratch DIR or a -build other than the repository's build/
# Work folder build/block/ (orfs/, drc/, lvs/, the SDC, the flat netlist <design>.v and its Yosys files,
# logs), reports build/reports/block/ (summary.txt, cells.md, bus.md, timing.md), result
# build/results/block.pass or .fail. The tables the block reads (pins, corners, sdc, limits) are
# checked before ORFS starts; an empty one fails the gate, naming it. While ORFS, DRC and LVS run, each
# ORFS stage's start and end and a line at least every half minute are printed ("block: ...", by
# flow/gate.tcl's gate::run_watched).
# Sourced (flow/sta.tcl, tests), it only defines the block:: procs.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] sdc.tcl]
# The cell gates' report readers (their main runs only when started as a script).
source [file join [file dirname [info script]] drc.tcl]
source [file join [file dirname [info script]] lvs.tcl]

namespace eval block {
    variable here [file normalize [file dirname [info script]]]
    variable default_kit ihp-sg13g2
    # The kit's standard-cell library folder, inside the kit.
    variable stdcell_dir libs.ref/sg13g2_stdcell
    # ORFS knows these corner names (TYP_LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES).
    variable orfs_corners {typ slow fast}
    # The ORFS run is capped at 3 threads: the machine is shared with other workers.
    variable max_cores 3
    # Fixed seed for ORFS's detailed router.
    variable or_seed 1
    # The limits of the steps cells and pin_access (the specification's limits table).
    variable cell_limits {block_cell_instances_min block_pin_access_failures_max block_port_access_failures_max}
    # The checks OpenSTA reports per corner (flow/sta.tcl), each with the path delay report_checks
    # reports for it (-path_delay), each judged by the limit block_<check>_slack_min_<corner>.
    variable timing_checks {setup max hold min}
}

proc block::root {} { variable here; return [file dirname $here] }

# A setting "export NAME = value" of block/config.mk.
proc block::orfs_setting {name} {
    set cfg [file join [root] block config.mk]
    if {![file readable $cfg]} { error "missing ORFS configuration $cfg" }
    set fh [open $cfg]; set text [read $fh]; close $fh
    if {![regexp -line "^export\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> v]} {
        error "block/config.mk sets no $name"
    }
    return $v
}
proc block::design {} { return [orfs_setting DESIGN_NAME] }

proc block::work {build} { return [file join $build block] }
proc block::results_dir {build} {
    return [file join [work $build] orfs results [orfs_setting PLATFORM] [design] base]
}
proc block::logs_dir {build} {
    return [file join [work $build] orfs logs [orfs_setting PLATFORM] [design] base]
}

# A file that must exist and be non-empty.
proc block::need {path {what file}} {
    if {![file exists $path]} { error "missing $what: $path" }
    if {[file size $path] == 0} { error "empty $what: $path" }
    return $path
}

proc block::kit_dir {kit} {
    variable stdcell_dir
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set d [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $d $stdcell_dir]]} {
        error "kit '$kit' not found: no folder [file join $d $stdcell_dir]"
    }
    return $d
}
proc block::kit_file {kit rel} { return [need [file join [kit_dir $kit] $rel] "kit file"] }
proc block::kit_cdl {kit} {
    variable stdcell_dir
    return [kit_file $kit $stdcell_dir/cdl/sg13g2_stdcell.cdl]
}

proc block::kit_liberty {kit corner} {
    variable stdcell_dir
    return [kit_file $kit $stdcell_dir/lib/[spec::value corners $corner kit_liberty]]
}
# The project's Liberty of a corner carries the kit's file name with the library name changed.
proc block::project_liberty {libs corner} {
    set name [string map {sg13g2_stdcell etchmux_stdcell} [spec::value corners $corner kit_liberty]]
    return [need [file join $libs $name] "project Liberty ($corner)"]
}

# What the timing (flow/sta.tcl) reads from the specification: the corners, each with its kit Liberty,
# its RC set and a limit for each check, the annotation limit; one RC set for all corners, since ORFS
# extracts one SPEF. Returns the problems (an empty list when there is none). Each table is checked once:
# an empty corners table by spec::corners, an empty limits table here (spec::limit would name only the
# first limit it misses).
proc block::timing_spec_problems {} {
    variable timing_checks
    set problems {}
    if {[catch {spec::corners} corners]} { lappend problems $corners }
    if {[catch {spec::table limits} e]} {
        lappend problems $e
    } elseif {![llength $e]} {
        lappend problems "the specification's limits table is empty"
    }
    if {[llength $problems]} { return $problems }
    foreach c $corners {
        foreach col {kit_liberty rc_set} {
            if {[catch {spec::value corners $c $col} e]} { lappend problems $e }
        }
        foreach check [dict keys $timing_checks] {
            if {[catch {spec::limit block_${check}_slack_min_$c} e]} { lappend problems $e }
        }
    }
    if {[catch {spec::limit block_unannotated_nets_max} e]} { lappend problems $e }
    if {![llength $problems]} {
        set rc [lsort -unique [lmap c $corners {spec::value corners $c rc_set}]]
        if {[llength $rc] != 1} {
            lappend problems "the specification's corners table names [llength $rc] RC sets {[join $rc {, }]}; ORFS extracts one SPEF"
        }
    }
    return $problems
}

# Every table the block gate reads: pins (the cells: spec::cells), corners (each one ORFS knows), sdc (every
# key: sdc::values, which fails an empty table too), limits (drc_errors_max, the cells and pin_access steps'
# (cell_limits), the bus check's (bus_limits) and the timing's). Returns the problems.
proc block::spec_problems {} {
    variable orfs_corners
    set problems {}
    if {[catch {spec::cells} e]} { lappend problems $e }
    if {[catch {sdc::values} e]} { lappend problems $e }
    set timing [timing_spec_problems]
    set problems [concat $problems $timing]
    if {![llength $timing]} {
        foreach c [spec::corners] {
            if {$c ni $orfs_corners} { lappend problems "ORFS has no corner named '$c' (it knows $orfs_corners)" }
        }
        foreach name [concat drc_errors_max [set block::cell_limits] [set block::bus_limits]] {
            if {[catch {spec::limit $name} e]} { lappend problems $e }
        }
    }
    return $problems
}
proc block::cell_view {cells cell ext} {
    return [need [file join $cells $cell $cell.$ext] "$ext view of $cell"]
}

# The DRC verdict of one report (read by flow/drc.tcl's reader, which fails a missing, truncated or
# unparsed report): its item count, or an error past the specification's drc_errors_max or when the
# report is about another top cell.
proc block::judge_drc {lyrdb top} {
    set items [drc::read_lyrdb $lyrdb]
    set fh [open $lyrdb]; set x [read $fh]; close $fh
    if {![string match "*<top-cell>$top</top-cell>*" $x]} { error "DRC report $lyrdb is not about the top cell $top" }
    set n [llength $items]
    set max [spec::limit drc_errors_max]
    if {$n > $max} { error "DRC: $n errors on the routed block (limit drc_errors_max $max; $lyrdb)" }
    return $n
}

# The kit's KLayout LVS exits 0 on a mismatch: the verdict comes from its log (flow/lvs.tcl's judge:
# "match", or an error for a mismatch, a log without a verdict, or no log).
proc block::lvs_outcome {log} { return [lvs::judge_log $log] }

# --- the cells of the routed block: instances per master, pins without an access point ------------

# The instance statements of a flat structural Verilog netlist as ORFS writes it (Yosys's 1_2_yosys.v,
# OpenROAD's 6_final.v, flow/block.tcl's own flattened netlist): a list of {master name conns}, CONNS the
# text between the instance's parentheses, in the netlist's order. One module; every statement is a
# declaration (input, output, inout, wire), an assign or an instance "MASTER NAME (...)"; comments and
# (* attributes *) are dropped. Any other statement, a second module or a missing endmodule is an error
# naming WHAT.
proc block::netlist_statements {text what} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    regsub -all -line {//.*$} $text { } text
    set chunks [split $text ";"]
    set tail [string trim [lindex $chunks end]]
    if {$tail ne "endmodule"} {
        error "$what does not end with endmodule after its last statement (truncated?): '[string range $tail 0 80]'"
    }
    set out {}
    set modules 0
    foreach stmt [lrange $chunks 0 end-1] {
        set s [string trim $stmt]
        if {$s eq ""} continue
        if {[regexp {^module\s} $s]} {
            if {[incr modules] > 1} { error "$what holds more than one module; the block is flat" }
            continue
        }
        if {!$modules} { error "$what: statement before the module line: '[string range $s 0 80]'" }
        if {[regexp {^(input|output|inout|wire|assign)\M} $s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $s -> master name conns]
                && $master ni {module endmodule input output inout wire assign}} {
            lappend out [list $master [string trimleft $name \\] $conns]
            continue
        }
        error "unparsed statement in $what: '[string range [regsub -all {\s+} $s { }] 0 120]'"
    }
    if {!$modules} { error "$what holds no module" }
    return $out
}

# The instances of a flat netlist (block::netlist_statements): dict master -> list of instance names, in
# the netlist's order.
proc block::netlist_instances {text what} {
    set out {}
    foreach st [netlist_statements $text $what] {
        lassign $st master name
        dict lappend out $master $name
    }
    return $out
}

# The instance count of every cell of CELLS (the specification's pins table) in INSTANCES
# (block::netlist_instances) of the netlist WHERE names, judged by the limit block_cell_instances_min (the
# scan chains have 8 stages per mux topology, the test bus 8 bits with a driver of each tri-state cell on
# each): dict rows (cell -> count) and failures, one naming each cell without an instance
# (block.every_cell) or with fewer than the limit. An empty CELLS is a failure too: a check that judged no
# cell.
proc block::judge_every_cell {instances cells {where "the routed block"}} {
    set rows {}; set failures {}
    if {![llength $cells]} {
        return [dict create rows {} failures [list "no cell judged: the cell list of the pins table is empty"]]
    }
    set min [spec::limit block_cell_instances_min]
    foreach cell $cells {
        set n [expr {[dict exists $instances $cell] ? [llength [dict get $instances $cell]] : 0}]
        dict set rows $cell $n
        if {$n == 0} {
            lappend failures "$cell has no instance in $where (block.every_cell: the block uses every cell of the pins table; limit block_cell_instances_min $min)"
        } elseif {$n < $min} {
            lappend failures "$cell has $n [expr {$n == 1 ? "instance" : "instances"}] in $where, fewer than the limit block_cell_instances_min $min"
        }
    }
    return [dict create rows $rows failures $failures]
}

# The detailed router's pin access (OpenROAD's drt, run by ORFS in 5_1_grt before global routing and
# again in 5_2_route by detailed_route). Its section of a log runs from "[INFO DRT-0165] Start pin
# access." to "[INFO DRT-0166] Complete pin access." and holds progress lines ("[INFO DRT-0078]
# Complete 156 pins.", "... unique inst patterns.", "... groups."), the totals "#stdCellPinNoAp = N"
# and the others below, and a line for each pin the router found no access point for:
#   [ERROR DRT-0073] No access point for INSTANCE/PIN (MASTER).   a pin of a cell instance
#   [ERROR DRT-0074] No access point for PIN/PORT.                a port of the block
# OpenROAD 26Q2 prints one DRT-0073 line per instance and then stops the run: the section then ends
# without its totals and without DRT-0166. The run captured in tests/fixtures/block_pin_access_stop.txt
# (the one-chain block of commit fd45bc2, pin A0 of etchmux_mux2tg_1 shrunk in its LEF) named that pin
# on each of the cell's 8 instances, 8 lines, then "Error: global_route.tcl, 121 DRT-0073".
namespace eval block {
    variable pin_access_totals {
        {scanned instances} {unique instances} stdCellGenAp stdCellValidPlanarAp stdCellValidViaAp
        stdCellPinNoAp stdCellPinCnt instTermValidViaApCnt macroGenAp macroValidPlanarAp macroValidViaAp
        macroNoAp
    }
}

# A router line naming a pin without an access point: {pins {instance pin master}} for DRT-0073,
# {ports port} for DRT-0074 (names with OpenROAD's escapes "\[" removed), or {} for another line.
proc block::no_access_line {line} {
    if {[regexp {^\[(?:ERROR|WARNING) DRT-0073\] No access point for (\S+)/([^/\s]+) \((\S+)\)\.$} $line -> inst pin master]} {
        return [list pins [list [string map {\\ {}} $inst] $pin $master]]
    }
    if {[regexp {^\[(?:ERROR|WARNING) DRT-0074\] No access point for PIN/(\S+)\.$} $line -> port]} {
        return [list ports [string map {\\ {}} $port]]
    }
    return {}
}

# Reads the pin-access section of a log's TEXT (the first one; WHAT names the log in errors): dict
#   complete   1 when the section ends with DRT-0166, 0 when the router stopped after its DRT-0073/0074
#              lines (the section then ends at the first line that is not one of its own)
#   totals     name -> count (every name of pin_access_totals, each once, in a complete section)
#   pins       list of {instance pin master} without an access point (instance names unescaped)
#   ports      list of block ports without an access point
# Errors: no section; a line inside a complete section that is not one of the forms above; a section
# that ends without DRT-0166 and without a no-access line; a complete section missing a total.
proc block::read_pin_access {text what} {
    variable pin_access_totals
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\[INFO DRT-0165\] Start pin access\.$}]
    if {$start < 0} { error "$what has no pin-access section (no line '\[INFO DRT-0165\] Start pin access.')" }
    set totals {}; set pins {}; set ports {}; set complete 0
    set unread ""
    set i $start
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr i
        if {$line eq {[INFO DRT-0166] Complete pin access.}} { set complete 1; break }
        if {[regexp {^\[INFO DRT-\d+\]\s+Complete \d+ (pins|unique inst patterns|groups)\.$} $line]} continue
        if {[regexp {^#(\S.*?)\s*= (\d+)$} $line -> name n]} {
            set name [regsub -all {\s+} $name { }]
            if {$name ni $pin_access_totals} { set unread $line; break }
            if {[dict exists $totals $name]} { error "$what: the pin-access total #$name is given twice" }
            dict set totals $name $n
            continue
        }
        set hit [no_access_line $line]
        if {[llength $hit]} { lappend [lindex $hit 0] [lindex $hit 1]; continue }
        set unread $line; break
    }
    if {!$complete} {
        # The router stops after its no-access errors: the lines after them are the flow's own (OpenROAD's
        # "Error: SCRIPT, N DRT-0073", the time). Without one, the section is cut short or holds a line
        # this reader does not know.
        if {![llength $pins] && ![llength $ports]} {
            if {$unread ne ""} { error "unparsed line in the pin-access section of $what: '$unread'" }
            error "the pin-access section of $what ends without '\[INFO DRT-0166\] Complete pin access.' and without a no-access line (truncated log)"
        }
        # A section that goes on to DRT-0166 after the line it stopped at held a line this reader does not
        # know. Further no-access lines after the stop (none in the runs seen) are counted too.
        foreach line [lrange $lines [expr {$i + 1}] end] {
            if {$line eq {[INFO DRT-0166] Complete pin access.}} {
                error "unparsed line in the pin-access section of $what: '$unread'"
            }
            set hit [no_access_line $line]
            if {[llength $hit]} { lappend [lindex $hit 0] [lindex $hit 1] }
        }
    } else {
        set missing {}
        foreach n $pin_access_totals { if {![dict exists $totals $n]} { lappend missing "#$n" } }
        if {[llength $missing]} { error "the pin-access section of $what lacks the totals [join $missing {, }]" }
    }
    return [dict create complete $complete totals $totals pins $pins ports $ports]
}

# Judges a read pin-access section PA against the limit block_pin_access_failures_max for every cell of
# CELLS (the pins table) and block_port_access_failures_max for the block's ports: dict
#   rows      master -> pins without an access point, for every cell of CELLS and every other master the
#             section names
#   failures  one for each cell of CELLS past its limit (naming it and its pins); one when the ports
#             without an access point are past theirs (naming the ports: a port of the block the router
#             cannot reach is a routing failure); one when the router did not complete its pin access;
#             one when the router's total #stdCellPinNoAp and its per-pin lines disagree (the count per
#             cell is then undecided); one for an empty CELLS
proc block::judge_pin_access {pa cells} {
    set max [spec::limit block_pin_access_failures_max]
    set pmax [spec::limit block_port_access_failures_max]
    set failures {}
    if {![llength $cells]} { lappend failures "no cell judged: the cell list of the pins table is empty" }
    set rows {}; set named {}
    foreach cell $cells { dict set rows $cell 0 }
    foreach p [dict get $pa pins] {
        lassign $p inst pin master
        dict incr rows $master
        dict lappend named $master "$inst/$pin"
    }
    foreach cell $cells {
        set n [dict get $rows $cell]
        if {$n > $max} {
            lappend failures "$cell: $n [expr {$n == 1 ? "pin" : "pins"}] without an access point in the router's pin access (limit block_pin_access_failures_max $max): [join [lrange [dict get $named $cell] 0 9] {, }][expr {$n > 10 ? ", ..." : ""}]"
        }
    }
    set ports [dict get $pa ports]
    if {[llength $ports] > $pmax} {
        set np [llength $ports]
        lappend failures "block ports without an access point in the router's pin access: $np (limit block_port_access_failures_max $pmax): [join [lrange $ports 0 9] {, }][expr {$np > 10 ? ", ..." : ""}]"
    }
    if {![dict get $pa complete]} {
        set what {}
        dict for {m n} $rows { if {$n} { lappend what "$m $n" } }
        if {[llength [dict get $pa ports]]} { lappend what "block ports [llength [dict get $pa ports]]" }
        lappend failures "the router's pin access stopped without completing, after naming pins without an access point ([join $what {, }])"
    } else {
        set total [dict get $pa totals stdCellPinNoAp]
        set lines [llength [dict get $pa pins]]
        if {($total > 0) != ($lines > 0)} {
            lappend failures "the router counts #stdCellPinNoAp = $total and names $lines [expr {$lines == 1 ? "pin" : "pins"}] without an access point: the count per cell is undecided"
        }
    }
    return [dict create rows $rows failures $failures]
}

# The log whose pin-access section the gate judges: the detailed router's (5_2_route.log).
proc block::route_log {build} { return [file join [logs_dir $build] 5_2_route.log] }
# After a failed ORFS run, the last log that holds a pin-access section: 5_2_route.log, else 5_1_grt.log
# (ORFS's global routing runs the pin access first and stops there on a pin without access); "" if none.
proc block::last_pin_access_log {build} {
    foreach f [list [route_log $build] [file join [logs_dir $build] 5_1_grt.log]] {
        if {[file readable $f] && ![catch {open $f} fh]} {
            set t [read $fh]; close $fh
            if {[string first {[INFO DRT-0165] Start pin access.} $t] >= 0} { return $f }
        }
    }
    return ""
}

# After a failed ORFS run: the pin_access step on the last log that holds a pin-access section
# (last_pin_access_log), so that the report names the cell. Returns a dict: log (the log read, "" when no
# log holds the section), line (the summary's line, when a log was read) and, when the step failed,
# failure (its message).
proc block::pin_access_after_orfs_failure {o} {
    set log [last_pin_access_log [dict get $o build]]
    set out [dict create log $log]
    if {$log eq ""} { return $out }
    if {[catch {run_pin_access $o $log} msg]} {
        dict set out failure $msg
        dict set out line "pin_access: FAIL (read after the ORFS failure, $log) $msg"
    } else {
        dict set out line "pin_access: pass (read after the ORFS failure, $log) $msg"
    }
    return $out
}

# Line filters of gate::run_watched.
# ORFS's progress lines: a stage starts with "Running SCRIPT, stage NAME" or, for the stages run outside
# OpenROAD, a command that writes logs/.../NAME.log; it ends with its "Elapsed time:" line.
proc block::orfs_progress {line} {
    variable orfs_stage
    if {[regexp {^Running (\S+), stage (\S+)$} $line -> script stage]
        || [regexp {/logs/\S+/([0-9]_[0-9]_[A-Za-z0-9_]+)\.log\s*$} $line -> stage]} {
        set orfs_stage $stage
        return "stage $stage started"
    }
    if {[regexp {^Elapsed time: ([0-9:.]+)\[h:\]min:sec} $line -> t]} {
        set s [expr {[info exists orfs_stage] ? $orfs_stage : "?"}]
        set orfs_stage ""
        return "stage $s finished (elapsed $t)"
    }
    return ""
}
# The kit's run_drc.py / run_lvs.py: their INFO lines that name a step.
proc block::deck_progress {line} {
    if {[regexp {\| INFO\s+\| (Running .*?)(?: on design .*)?$} $line -> t]} { return $t }
    return ""
}

# Runs a command with its output in LOG; returns the exit code (127 when it cannot start).
proc block::run_logged {log args} {
    file mkdir [file dirname $log]
    set code [catch {exec -ignorestderr {*}$args >& $log} msg opts]
    if {$code == 0} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    set fh [open $log a]; puts $fh "could not run: $msg"; close $fh
    return 127
}

# The Makefile sets OMP_NUM_THREADS=1 for ngspice, and nproc obeys it: count the cores without it.
proc block::num_cores {} {
    variable max_cores
    set n [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    return [expr {min($n, $max_cores)}]
}

proc block::python {} {
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE (a Python with the klayout module) is not set or not executable"
    }
    return $::env(PYTHON_EXE)
}

# Where the checks leave their reports (the tests read these).
proc block::drc_report {build} {
    set dir [file join [work $build] drc run]
    set dbs [glob -nocomplain -directory $dir *.lyrdb]
    if {[llength $dbs] != 1} { error "DRC: expected one .lyrdb in $dir, found [llength $dbs]" }
    return [lindex $dbs 0]
}
proc block::lvs_log {build} { return [file join [work $build] lvs run [design].log] }

# --- the test bus: the flat netlist ORFS reads; nets with several drivers -----------------------------
# Two tri-state drivers on one net fail the `check -assert` of ORFS's own synthesis, so the gate flattens
# block/scan_chain.v with a Yosys script of its own (block::flatten) and hands ORFS the result as
# SYNTH_NETLIST_FILES. The bus check (block::judge_bus) reads a flat netlist's nets with more than one
# driver and decides, from the cells' Liberty functions, whether any state of the logic that drives
# their enable pins turns two drivers of one net on at once.

namespace eval block {
    # Yosys replaces each connection of two ports of the block (so_k = q_k[7]) by this buffer, as ORFS's
    # synthesis does with the platform's MIN_BUF_CELL_AND_PORTS.
    variable assign_buffer {sg13g2_buf_1 A X}
    # The limit of the bus check (the specification's limits table): the most free variables (ports, flop
    # outputs, outputs of cells without a Liberty function) it enumerates for one net, 2^N states. A bound
    # on the check's run time, not on the design: a net past it fails as undecided.
    variable bus_limits {block_bus_free_variables_max}
}

# The source of the block's Verilog (block/config.mk's VERILOG_FILES names the same file).
proc block::verilog_source {} { return [file join [root] block scan_chain.v] }
proc block::flat_netlist {build} { return [file join [work $build] [design].v] }

# Blackbox modules for the cells of the pins table (their ports; the output is the function's), so that
# Yosys flattens the block without the cells' views.
proc block::project_stubs {} {
    set s "// Written by flow/block.tcl: the ports of each cell of the specification's pins table.\n"
    foreach cell [spec::cells] {
        set f [spec::cell_function $cell]
        set out [dict get $f output]
        set ins [dict get $f inputs]
        append s "(* blackbox *)\nmodule $cell ([join [concat [list $out] $ins] {, }]);\n"
        append s "  output $out;\n  input [join $ins {, }];\nendmodule\n"
    }
    return $s
}

# The warnings of a Yosys log TEXT: list of {message detail}, DETAIL the indented lines after it.
proc block::yosys_warnings {text} {
    set out {}; set cur ""
    foreach line [split $text \n] {
        if {[regexp {^Warning: (.*)$} $line -> msg]} {
            if {$cur ne ""} { lappend out $cur }
            set cur [list $msg {}]
            continue
        }
        if {$cur ne "" && [regexp {^\s+(\S.*)$} $line -> d]} {
            lset cur 1 [concat [lindex $cur 1] [list $d]]
            continue
        }
        if {$cur ne ""} { lappend out $cur; set cur "" }
    }
    if {$cur ne ""} { lappend out $cur }
    return $out
}

# Flattens the block's Verilog SRC with Yosys into OUT (flat, structural, one module, the vector ports
# kept): the kit's cells read from its Liberty KITLIB (ports only, -lib), the project's as blackboxes with
# the ports of the pins table. Yosys's `check` runs without -assert: two drivers on a net are the test
# bus. The run's log is OUT's name with .log (Yosys's own, .log.yosys); a failed run, or a warning other
# than "multiple conflicting drivers" (the bus nets, judged by block::judge_bus), is an error. Returns the
# number of nets Yosys's check found with several drivers.
proc block::flatten {src kitlib out} {
    variable assign_buffer
    if {[auto_execok yosys] eq ""} { error "tool 'yosys' is not on PATH" }
    need $src "block Verilog"
    need $kitlib "kit Liberty"
    set dir [file dirname $out]
    file mkdir $dir
    set base [file rootname $out]
    set stubs $base.cells.v
    set fh [open $stubs w]; puts -nonewline $fh [project_stubs]; close $fh
    set ys $base.ys
    set fh [open $ys w]
    puts $fh "read_liberty -lib [list $kitlib]"
    puts $fh "read_verilog [list $stubs]"
    puts $fh "read_verilog [list $src]"
    puts $fh "hierarchy -check -top [design]"
    puts $fh "proc"
    puts $fh "flatten"
    puts $fh "opt_clean -purge"
    puts $fh "splitnets"
    puts $fh "insbuf -buf $assign_buffer"
    # Yosys's own check, without -assert: its warnings are judged below.
    puts $fh "check"
    puts $fh "write_verilog -noattr -nohex -nodec [list $out]"
    close $fh
    set log $base.log
    file delete -force $out
    set code [run_logged $log yosys -q -l $log.yosys -s $ys]
    if {$code != 0} {
        set text [read_text $log]
        set errs [regexp -all -inline -line {^ERROR: .*$} $text]
        error "Yosys exited $code flattening $src (see $log)[expr {[llength $errs] ? ": [join $errs { | }]" : ""}]"
    }
    need $out "flat netlist"
    set multi 0; set other {}
    foreach w [yosys_warnings [read_text $log.yosys]] {
        if {[regexp {^multiple conflicting drivers for } [lindex $w 0]]} { incr multi; continue }
        lappend other [lindex $w 0]
    }
    if {[llength $other]} { error "Yosys warned flattening $src (see $log.yosys): [join $other { | }]" }
    return $multi
}

# The connections of an instance statement's CONNS text (block::netlist_statements): dict pin -> net, by
# name (".PIN(NET)"), net names with Verilog's escape (a leading backslash, a closing space) removed, ""
# for an open pin. A connection of another form (by position, a concatenation) is an error naming WHAT.
proc block::connections {conns what} {
    set out {}
    set rest $conns
    set re {^\s*\.\s*([A-Za-z_][A-Za-z0-9_$]*)\s*\(\s*(\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bB][01])?\s*\)\s*(,|$)}
    while {[string trim $rest] ne ""} {
        if {![regexp -indices $re $rest all pin net]} {
            error "$what: unparsed connection '[string range [string trim $rest] 0 60]'"
        }
        set p [string range $rest {*}$pin]
        set n [string trim [string range $rest {*}$net]]
        if {[dict exists $out $p]} { error "$what: pin $p connected twice" }
        dict set out $p [string trimleft $n \\]
        set rest [string range $rest [expr {[lindex $all 1] + 1}] end]
    }
    return $out
}

# A Liberty Boolean expression (a pin's function or three_state) as a Tcl expression over $v(PIN) for
# each pin it names: {expr pins}. Operators ! * & + | ^, parentheses, the constants 0 and 1; any other
# form (juxtaposition, the postfix ') is an error.
proc block::liberty_expr {text} {
    set out ""; set pins {}
    set rest [string trim $text]
    set prev op
    while {$rest ne ""} {
        if {[regexp {^\s+(.*)$} $rest -> rest]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> id rest]} {
            if {$prev eq "operand"} { error "Liberty expression '$text': two operands without an operator" }
            append out "\$v($id)"
            if {$id ni $pins} { lappend pins $id }
            set prev operand; continue
        }
        if {[regexp {^([01])(.*)$} $rest -> c rest]} {
            if {$prev eq "operand"} { error "Liberty expression '$text': two operands without an operator" }
            append out $c; set prev operand; continue
        }
        set ch [string index $rest 0]
        set rest [string range $rest 1 end]
        switch -- $ch {
            ( { if {$prev eq "operand"} { error "Liberty expression '$text': two operands without an operator" }; append out "("; set prev op }
            ) { append out ")"; set prev operand }
            ! { append out "!"; set prev op }
            * - & { append out " && "; set prev op }
            + - | { append out " || "; set prev op }
            ^ { append out " ^ "; set prev op }
            default { error "Liberty expression '$text': unknown character '$ch'" }
        }
    }
    if {$out eq ""} { error "empty Liberty expression" }
    # A syntax check with every pin at 0.
    set v() 0
    foreach p $pins { set v($p) 0 }
    if {[catch {expr $out} e]} { error "Liberty expression '$text': $e" }
    return [list $out $pins]
}

# The pins of the cells of a Liberty file TEXT: dict cell -> dict pin -> {direction D function F
# three_state T} (F and T "" when absent), read line by line, groups counted by their braces. Only the
# cells of CELLS when given.
proc block::liberty_pins {text {cells {}}} {
    set out {}
    set stack {}
    foreach line [split $text \n] {
        set opens [regexp -all {\{} $line]
        set closes [regexp -all {\}} $line]
        if {$opens && [regexp {^\s*([A-Za-z_]+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{} $line -> group arg]} {
            lappend stack [list $group $arg]
            incr opens -1
        }
        for {set i 0} {$i < $opens} {incr i} { lappend stack {? ?} }
        set depth [llength $stack]
        if {$depth == 3 && [lindex $stack 1 0] eq "cell" && [lindex $stack 2 0] eq "pin"
                && [regexp {^\s*(direction|function|three_state)\s*:\s*"?([^";]*?)"?\s*;\s*$} $line -> key val]} {
            set cell [lindex $stack 1 1]
            if {![llength $cells] || $cell in $cells} {
                set pin [lindex $stack 2 1]
                if {![dict exists $out $cell $pin]} { dict set out $cell $pin {direction "" function "" three_state ""} }
                dict set out $cell $pin $key $val
            }
        }
        for {set i 0} {$i < $closes} {incr i} {
            if {![llength $stack]} { error "Liberty text: a closing brace without a group" }
            set stack [lrange $stack 0 end-1]
        }
    }
    if {[llength $stack]} { error "Liberty text ends inside the group [lindex $stack end 0]" }
    return $out
}

# The pins of the cells of the pins table, from the specification: dict as block::liberty_pins (the
# output carries the spec's three_state; its function is left "", so the bus check takes it as free).
proc block::project_pins {} {
    set out {}
    foreach cell [spec::cells] {
        set f [spec::cell_function $cell]
        dict set out $cell [dict get $f output] [dict create direction output function "" three_state [dict get $f three_state]]
        foreach in [dict get $f inputs] { dict set out $cell $in {direction input function "" three_state ""} }
    }
    return $out
}

# The bus check of a flat netlist TEXT (WHAT names it), with PINS the cells' pins (block::liberty_pins of
# the kit's Liberty, block::project_pins): every net with more than one driver (an output pin of a cell, an
# input port of the block counting as a driver) is a bus. Every driver of a bus must be a three-state
# output. Each driver is on when its three_state expression is false; the expression's pins lead back
# through the cells with a Liberty function (kit gates, buffers, inverters) to free variables: ports,
# flop outputs, outputs of cells without a function, the constants 1'b0/1'b1 excepted. Every state of
# those variables is tried; a bus fails when one state turns two of its drivers on (contention), and is
# listed with the states that leave it undriven. A bus whose enables depend on more free variables than
# the specification's limit block_bus_free_variables_max fails as undecided (no state tried); without
# that limit in the specification the check stops with an error. Returns dict
#   buses     list of dicts {net drivers free states contention undriven}: DRIVERS {instance master pin},
#             FREE the free variables, STATES the count tried, CONTENTION the first state (dict variable ->
#             value) with two drivers on and which ("" when none), UNDRIVEN the count of states with none on
#   failures  the buses that fail, and a netlist without a bus (the block's test bus), each with a reason
proc block::judge_bus {text what pins} {
    set max_free [spec::limit block_bus_free_variables_max]
    set insts {}
    set drivers {}
    foreach st [netlist_statements $text $what] {
        lassign $st master name conns
        set c [connections $conns "$what: $name"]
        dict set insts $name [dict create master $master conns $c]
        if {![dict exists $pins $master]} { continue }
        dict for {pin net} $c {
            if {$net eq "" || ![dict exists $pins $master $pin]} continue
            if {[dict get $pins $master $pin direction] in {output inout tristate}} {
                dict lappend drivers $net [list $name $master $pin]
            }
        }
    }
    # Cells without Liberty pins cannot be read: their outputs are unknown, so a net they drive could
    # hide a second driver. Name them.
    set unknown {}
    dict for {n i} $insts {
        if {![dict exists $pins [dict get $i master]]} { lappend unknown [dict get $i master] }
    }
    set unknown [lsort -unique $unknown]
    set failures {}
    if {[llength $unknown]} { lappend failures "$what: cells without pin directions (not in the kit's Liberty nor the pins table): [join $unknown {, }]" }
    # Input ports drive their nets too.
    foreach p [input_port_bits $text] { dict lappend drivers $p [list $p port ""] }
    set buses {}
    dict for {net ds} $drivers {
        if {[llength $ds] < 2} continue
        set row [dict create net $net drivers $ds free {} states 0 contention "" undriven 0]
        set offs {}
        set bad ""
        foreach d $ds {
            lassign $d inst master pin
            set ts [expr {$master eq "port" ? "" : [dict get $pins $master $pin three_state]}]
            if {$ts eq ""} { set bad "$inst[expr {$master eq "port" ? " (input port)" : "/$pin ($master)"}] always drives"; break }
            lassign [liberty_expr $ts] e epins
            set nets {}
            foreach p $epins {
                set c [dict get $insts $inst conns]
                if {![dict exists $c $p] || [dict get $c $p] eq ""} { set bad "$inst/$p, the enable of $master, is open"; break }
                dict set nets $p [dict get $c $p]
            }
            if {$bad ne ""} break
            lappend offs [list $inst $e $nets]
        }
        if {$bad ne ""} {
            lappend failures "bus $net: $bad"
            lappend buses $row
            continue
        }
        # The free variables of every enable's logic.
        set free {}
        foreach off $offs {
            foreach n [dict values [lindex $off 2]] { set free [lsort -unique [concat $free [cone_vars $n $drivers $insts $pins {}]]] }
        }
        dict set row free $free
        set nf [llength $free]
        if {$nf > $max_free} {
            lappend failures "bus $net: undecided, its enables depend on $nf free variables, more than the limit block_bus_free_variables_max [format %g $max_free] ([name_list $free])"
            lappend buses $row
            continue
        }
        # Each driver's three_state expression over the free variables, $x(K) the K-th of FREE
        # (block::net_expr), so that a state costs one expr per driver.
        set ons {}
        foreach off $offs {
            lassign $off inst e nets
            set map {}
            dict for {p pn} $nets { lappend map "\$v($p)" "([net_expr $pn $free $drivers $insts $pins {}])" }
            lappend ons $inst [string map $map $e]
        }
        set n [expr {1 << $nf}]
        dict set row states $n
        for {set s 0} {$s < $n} {incr s} {
            for {set k 0} {$k < $nf} {incr k} { set x($k) [expr {($s >> $k) & 1}] }
            set on {}
            foreach {inst e} $ons {
                if {![expr $e]} { lappend on $inst }
            }
            if {[llength $on] >= 2 && [dict get $row contention] eq ""} {
                set state {}
                for {set k 0} {$k < $nf} {incr k} { dict set state [lindex $free $k] $x($k) }
                dict set row contention [dict create state $state on $on]
            }
            if {![llength $on]} { dict incr row undriven }
        }
        if {[dict get $row contention] ne ""} {
            set c [dict get $row contention]
            lappend failures "bus $net: [join [dict get $c on] { and }] drive it at once when [join [lmap {var val} [dict get $c state] {format %s=%s $var $val}] {, }]"
        }
        lappend buses $row
    }
    if {![llength $buses]} { lappend failures "$what has no net with more than one driver: the block's test bus is missing" }
    return [dict create buses $buses failures $failures]
}

# The bits of the input ports of a flat netlist TEXT ("input NAME;", "input [M:L] NAME;").
proc block::input_port_bits {text} {
    set out {}
    foreach {- msb lsb name} [regexp -all -inline -line {^\s*input\s+(?:\[(\d+):(\d+)\]\s+)?\\?(\S+?)\s*;} $text] {
        if {$msb eq ""} { lappend out $name; continue }
        for {set i [expr {min($msb,$lsb)}]} {$i <= max($msb,$lsb)} {incr i} { lappend out "$name\[$i\]" }
    }
    return $out
}

# The combinational driver of NET: {instance master pin expr pins} when one cell output with a Liberty
# function over that cell's input pins drives it, else "" (a free variable: a port, a flop's output, a
# cell without a function, a net with several drivers, an undriven net).
proc block::comb_driver {net drivers insts pins} {
    if {![dict exists $drivers $net] || [llength [dict get $drivers $net]] != 1} { return "" }
    lassign [lindex [dict get $drivers $net] 0] inst master pin
    if {$master eq "port"} { return "" }
    set f [dict get $pins $master $pin function]
    if {$f eq "" || [dict get $pins $master $pin three_state] ne ""} { return "" }
    if {[catch {liberty_expr $f} x]} { return "" }
    lassign $x e fpins
    foreach p $fpins {
        if {![dict exists $pins $master $p] || [dict get $pins $master $p direction] ne "input"} { return "" }
    }
    return [list $inst $master $pin $e $fpins]
}

# The free variables NET depends on (block::comb_driver); SEEN the nets on the way (a loop is an error).
proc block::cone_vars {net drivers insts pins seen} {
    if {[regexp {^\d+'[bB][01]$} $net]} { return {} }
    if {$net in $seen} { error "combinational loop through the net $net" }
    set d [comb_driver $net $drivers $insts $pins]
    if {$d eq ""} { return [list $net] }
    lassign $d inst master pin e fpins
    set out {}
    foreach p $fpins {
        set c [dict get $insts $inst conns]
        if {![dict exists $c $p] || [dict get $c $p] eq ""} { error "$inst/$p ($master) is open" }
        set out [concat $out [cone_vars [dict get $c $p] $drivers $insts $pins [concat $seen [list $net]]]]
    }
    return [lsort -unique $out]
}

# The value of NET as a Tcl expression over the free variables FREE, the K-th written $x(K) (a net's own
# name may hold brackets), through the combinational cells that drive it: each cell's Liberty function
# (block::liberty_expr) with every pin's $v(PIN) replaced by its net's expression in parentheses. On
# values 0 and 1 each of its operators (! && || ^) gives 0 or 1.
proc block::net_expr {net free drivers insts pins seen} {
    if {[regexp {^\d+'[bB]([01])$} $net -> b]} { return $b }
    set k [lsearch -exact $free $net]
    if {$k >= 0} { return "\$x($k)" }
    if {$net in $seen} { error "combinational loop through the net $net" }
    set d [comb_driver $net $drivers $insts $pins]
    if {$d eq ""} { error "net $net is neither free nor driven by a cell with a function" }
    lassign $d inst master pin e fpins
    set c [dict get $insts $inst conns]
    set map {}
    foreach p $fpins {
        lappend map "\$v($p)" "([net_expr [dict get $c $p] $free $drivers $insts $pins [concat $seen [list $net]]])"
    }
    return [string map $map $e]
}

# --- the steps -------------------------------------------------------------------------------------

proc block::run_orfs {o} {
    variable orfs_corners; variable or_seed
    set build [dict get $o build]
    set work [work $build]
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} { error "tool '$tool' is not on PATH" }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file readable $::env(FLOW_HOME)/Makefile]} {
        error "FLOW_HOME is not set or holds no ORFS Makefile"
    }
    set sdc [file join $work [design].sdc]
    set fh [open $sdc w]; puts -nonewline $fh [sdc::text]; close $fh

    set vars [list BLOCK_SDC=$sdc "BLOCK_CORNERS=[spec::corners]"]
    foreach c [spec::corners] {
        if {$c ni $orfs_corners} { error "ORFS has no corner named '$c' (it knows $orfs_corners)" }
        lappend vars "BLOCK_[string toupper $c]_LIBS=[project_liberty [dict get $o libs] $c]"
    }
    set lefs {}; set gds {}
    foreach cell [spec::cells] {
        set lef [cell_view [dict get $o cells] $cell lef]
        # ORFS puts only CLASS CORE macros of the row's site in rows; a CLASS BLOCK macro goes to the
        # macro placer, which stops with MPL-0006 minutes later.
        set fh [open $lef]; set text [read $fh]; close $fh
        if {![regexp "MACRO $cell\\M(.*?)END $cell\\M" $text -> body]} { error "$lef has no MACRO $cell" }
        if {![regexp {\n\s*CLASS CORE\s*;} $body] || ![regexp {\n\s*SITE CoreSite\s*;} $body]} {
            error "the LEF macro $cell is not CLASS CORE with SITE CoreSite ($lef): ORFS cannot place it in rows"
        }
        lappend lefs $lef
        lappend gds [cell_view [dict get $o cells] $cell gds]
    }
    lappend vars "BLOCK_LEFS=$lefs" "BLOCK_GDS=$gds" "BLOCK_CELLS=[spec::cells]" \
        "BLOCK_NETLIST=[need [flat_netlist $build] {flat netlist (the netlist step)}]"

    file delete -force [file join $work orfs]
    set log [file join $work orfs.log]
    # One make for the whole flow; a separate make per stage would re-run synthesis each time.
    set code [gate::run_watched "block: ORFS" $log block::orfs_progress env OMP_NUM_THREADS=[num_cores] \
        make -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join [root] block config.mk] WORK_HOME=[file join $work orfs] \
        FLOW_VARIANT=base NUM_CORES=[num_cores] OR_SEED=$or_seed {*}$vars]
    if {$code != 0} {
        set fh [open $log]; set text [read $fh]; close $fh
        set errs [regexp -all -inline -line {^\[ERROR [^\n]*$} $text]
        error "ORFS exited $code (see $log): [join [lrange $errs 0 2] { | }][expr {[llength $errs] > 3 ? " | ... [llength $errs] errors" : ""}]"
    }
    set r [results_dir $build]
    foreach f {6_final.gds 6_final.odb 6_final.v 6_final.spef} { need [file join $r $f] "ORFS result" }
    # Floorplan's dead-logic removal deletes instances silently (block/floorplan_keep.tcl guards the
    # project's cells): every project-cell instance of the netlist ORFS read (1_2_yosys.v, a copy of the
    # flat netlist) must still be in the routed netlist under its name, and the routed netlist must hold
    # no other (block::judge_kept_instances; the cells step then judges that each cell of the pins table
    # has enough).
    set syn [netlist_instances [read_text [need [file join $r 1_2_yosys.v] "ORFS result"]] 1_2_yosys.v]
    set fin [netlist_instances [read_text [file join $r 6_final.v]] 6_final.v]
    set failures [judge_kept_instances $syn $fin [spec::cells]]
    if {[llength $failures]} { error "ORFS: [join $failures {; }]" }
    set counts [lmap cell [spec::cells] {format "%d %s" [expr {[dict exists $fin $cell] ? [llength [dict get $fin $cell]] : 0}] $cell}]
    return "ORFS: routed [design] with [join $counts {, }], each instance under its name in the netlist ORFS read ([num_cores] threads, OR_SEED $or_seed)"
}

# "N instance" or "N instances".
proc block::instances {n} { return "$n [expr {$n == 1 ? "instance" : "instances"}]" }

# At most the first 10 names of the list L, joined by commas, then how many there are in all.
proc block::name_list {l} {
    set n [llength $l]
    return "[join [lrange $l 0 9] {, }][expr {$n > 10 ? ", ... ($n in all)" : ""}]"
}

# The instances of the cells of CELLS (the pins table) kept from the netlist ORFS read to the routed one:
# SYN and FIN are block::netlist_instances of 1_2_yosys.v and 6_final.v. Compared by name, so that an
# instance removed and another added do not cancel: returns the failures, for each cell one naming the
# instances of SYN that FIN lacks, one naming the instances of FIN that SYN lacks, one naming a name FIN
# holds twice; and one for an empty CELLS (no cell judged). At most 10 names are listed in each.
proc block::judge_kept_instances {syn fin cells} {
    if {![llength $cells]} { return [list "no cell judged: the cell list of the pins table is empty"] }
    set failures {}
    foreach cell $cells {
        set a [expr {[dict exists $syn $cell] ? [dict get $syn $cell] : {}}]
        set b [expr {[dict exists $fin $cell] ? [dict get $fin $cell] : {}}]
        set lost [lmap x $a {expr {$x in $b ? [continue] : $x}}]
        set added [lmap x $b {expr {$x in $a ? [continue] : $x}}]
        set twice [lsort -unique [lmap x $b {expr {[llength [lsearch -all -exact $b $x]] > 1 ? $x : [continue]}}]]
        if {[llength $lost]} {
            lappend failures "the routed netlist lacks [instances [llength $lost]] of $cell that the netlist ORFS read holds: [name_list $lost]"
        }
        if {[llength $added]} {
            lappend failures "the routed netlist holds [instances [llength $added]] of $cell that the netlist ORFS read does not: [name_list $added]"
        }
        if {[llength $twice]} {
            lappend failures "the routed netlist names [instances [llength $twice]] of $cell twice: [name_list $twice]"
        }
    }
    return $failures
}

proc block::read_text {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# What the cells and pin_access steps found, for the report cells.md (block::write_cells_report).
namespace eval block { variable census {} }

# block.every_cell: the instances of every cell of the pins table in the routed netlist, at least
# block_cell_instances_min of each.
proc block::run_cells {o} {
    variable census
    set build [dict get $o build]
    set v [file join [results_dir $build] 6_final.v]
    set inst [netlist_instances [read_text [need $v "routed netlist"]] $v]
    dict set census instances $inst
    dict set census netlist $v
    set verdict [judge_every_cell $inst [spec::cells]]
    dict set census every_cell $verdict
    if {[llength [dict get $verdict failures]]} { error "cells: [join [dict get $verdict failures] {; }]" }
    set counts [lmap {c n} [dict get $verdict rows] {list $n $c}]
    return "cells: every cell of the pins table is in the routed block ([join [lmap x $counts {join $x { }}] {, }]; limit block_cell_instances_min [spec::limit block_cell_instances_min])"
}

# The pins the bus check reads: the kit's cells from its Liberty of the specification's first corner
# (their functions and three_state are the same at every corner), the project's from the pins table.
proc block::bus_pins {kit} {
    set lib [kit_liberty $kit [lindex [spec::corners] 0]]
    return [dict merge [liberty_pins [read_text $lib]] [project_pins]]
}

# The netlist ORFS reads: block/scan_chain.v flattened by Yosys (block::flatten) into
# build/block/<design>.v; before ORFS starts, the cells of the pins table must each have
# block_cell_instances_min instances in it, and its buses pass the bus check.
proc block::run_netlist {o} {
    variable census
    set build [dict get $o build]
    set src [verilog_source]
    set out [flat_netlist $build]
    set kitlib [kit_liberty [dict get $o kit] [lindex [spec::corners] 0]]
    set multi [flatten $src $kitlib $out]
    set text [read_text $out]
    set verdict [judge_every_cell [netlist_instances $text $out] [spec::cells] "the flattened netlist"]
    set bus [judge_bus $text $out [bus_pins [dict get $o kit]]]
    dict set census bus_flat $bus
    dict set census bus_flat_netlist $out
    set failures [concat [dict get $verdict failures] [dict get $bus failures]]
    set n [llength [dict get $bus buses]]
    if {$n != $multi} {
        lappend failures "Yosys warned of $multi nets with several drivers, the bus check read $n"
    }
    if {[llength $failures]} { error "netlist: [join $failures {; }]" }
    return "netlist: flattened $src by Yosys into $out; every cell of the pins table has at least block_cell_instances_min ([spec::limit block_cell_instances_min]) instances; [bus_summary $bus]"
}

# One line on a bus check's result (block::judge_bus).
proc block::bus_summary {bus} {
    set rows [dict get $bus buses]
    set drivers [lsort -unique [lmap r $rows {llength [dict get $r drivers]}]]
    set states 0
    foreach r $rows { incr states [dict get $r states] }
    return "bus: [llength $rows] nets with [join $drivers { or }] drivers, $states states of their enable logic tried, none drives a net from two"
}

# The bus check on the routed netlist 6_final.v (the resizer may have buffered the enable lines).
proc block::run_bus {o} {
    variable census
    set build [dict get $o build]
    set v [need [file join [results_dir $build] 6_final.v] "routed netlist"]
    dict set census bus_netlist $v
    set bus [judge_bus [read_text $v] $v [bus_pins [dict get $o kit]]]
    dict set census bus $bus
    if {[llength [dict get $bus failures]]} { error "bus: [join [dict get $bus failures] {; }]" }
    return [bus_summary $bus]
}

# The report REP/bus.md: each net with more than one driver, in the flattened netlist and the routed one
# (what the netlist and bus steps read; "not read" for a step that did not run).
proc block::write_bus_report {rep} {
    variable census
    set s "# Test bus of the block\n\n"
    append s "Nets with more than one driver, from each netlist the gate read. Each driver is a three-state\
        output, on while its three_state expression (Liberty; the pins table for the project's cells) is\
        false; the expression's pins are followed back through the cells that have a Liberty function to\
        free variables (ports, flop outputs, cells without a function), and every state of those variables\
        is tried. A net fails when a state turns two of its drivers on. \"undriven\" counts the states that\
        leave it with none on (the select changing: one clock cycle, block/scan_chain.v). Contention while\
        signals change (the gates' delays) is not judged here.\n"
    set any 0
    foreach {key nkey title} {bus_flat bus_flat_netlist "Flattened netlist (netlist step)" bus bus_netlist "Routed netlist (bus step)"} {
        append s "\n## $title\n\n"
        if {![dict exists $census $key]} { append s "Not read.\n"; continue }
        append s "Netlist: [dict get $census $nkey]\n\n"
        set bus [dict get $census $key]
        append s "| net | drivers | free variables | states | undriven | two on at once | verdict |\n|---|---|---|---|---|---|---|\n"
        foreach r [dict get $bus buses] {
            set ds [join [lmap d [dict get $r drivers] {lassign $d i m p; format "%s (%s)" $i $m}] ", "]
            set c [dict get $r contention]
            if {$c eq ""} {
                set cs [expr {[dict get $r states] ? "none" : "not tried"}]
            } else {
                set cs "[join [dict get $c on] { and }] when [join [lmap {var val} [dict get $c state] {format %s=%s $var $val}] {, }]"
            }
            set ok [expr {$c eq "" && [dict get $r states] > 0}]
            append s "| [dict get $r net] | $ds | [join [dict get $r free] { }] | [dict get $r states] | [dict get $r undriven] | $cs | [expr {$ok ? "pass" : "FAIL"}] |\n"
        }
        set f [dict get $bus failures]
        append s "\nResult: [expr {[llength $f] ? "FAIL" : "pass"}]\n"
        foreach x $f { append s "- $x\n" }
    }
    set fh [open [file join $rep bus.md] w]; puts -nonewline $fh $s; close $fh
}

# The router's pin access, read from LOG (the detailed router's, or after a failed ORFS run the last
# log with a pin-access section), judged per cell of the pins table.
proc block::run_pin_access {o {log ""}} {
    variable census
    if {$log eq ""} { set log [route_log [dict get $o build]] }
    dict set census pin_access_log $log
    set pa [read_pin_access [read_text [need $log "routing log"]] $log]
    dict set census pin_access $pa
    set verdict [judge_pin_access $pa [spec::cells]]
    dict set census pin_access_verdict $verdict
    if {[llength [dict get $verdict failures]]} { error "pin access: [join [dict get $verdict failures] {; }]" }
    set rows [dict get $verdict rows]
    return "pin access: [join [lmap c [spec::cells] {format "%s %d" $c [dict get $rows $c]}] {, }] pins without an access point (limit block_pin_access_failures_max [spec::limit block_pin_access_failures_max]), block ports [llength [dict get $pa ports]] (limit block_port_access_failures_max [spec::limit block_port_access_failures_max]); router: #stdCellPinNoAp [dict get $pa totals stdCellPinNoAp] of #stdCellPinCnt [dict get $pa totals stdCellPinCnt]"
}

# The report REP/cells.md: per cell master of the routed block (the cells of the pins table first, then
# the kit's and any other the netlist or the router names) its instances and its pins without an access
# point, then the block's ports without one, from what the cells and pin_access steps read (census); a
# figure a step did not read is "not read". A cell of the pins table is FAIL when a figure that was read
# is past its limit, pass when both were read and are inside, else "not judged" (after a failed ORFS run
# the cells step does not run).
proc block::write_cells_report {rep} {
    variable census
    set cells {}
    catch {set cells [spec::cells]}
    set have_inst [dict exists $census instances]
    set have_pa [dict exists $census pin_access_verdict]
    set others {}
    if {$have_inst} { set inst [dict get $census instances]; lappend others {*}[dict keys $inst] }
    if {$have_pa} { set pav [dict get $census pin_access_verdict]; lappend others {*}[dict keys [dict get $pav rows]] }
    set masters $cells
    foreach m [lsort -unique $others] { if {$m ni $cells} { lappend masters $m } }
    foreach {var name} {max block_pin_access_failures_max min block_cell_instances_min pmax block_port_access_failures_max} {
        set $var ""
        catch {set $var [spec::limit $name]}
    }
    set s "# Cells of the routed block\n\n"
    append s "Instances per cell master in the routed netlist"
    append s [expr {[dict exists $census netlist] ? " ([dict get $census netlist])" : " (not read)"}]
    append s ", and the pins of each master without an access point in the detailed router's pin access"
    append s [expr {[dict exists $census pin_access_log] ? " ([dict get $census pin_access_log]" : " (not read"}]
    append s {: the section from "[INFO DRT-0165] Start pin access." to "[INFO DRT-0166] Complete pin access.",}
    append s { where OpenROAD names each pin without one as "[ERROR DRT-0073] No access point for INSTANCE/PIN (MASTER)."}
    append s { and each port of the block without one as "[ERROR DRT-0074] No access point for PIN/PORT.", and stops the run).}
    append s " A cell of the pins table passes with at least block_cell_instances_min ($min) instances (block.every_cell:\
        at least one) and at most block_pin_access_failures_max ($max) pins without an access point; the kit's cells\
        are listed, not judged; a cell is \"not judged\" when a figure was not read and none that was is past its\
        limit. The block passes with at most block_port_access_failures_max ($pmax) ports without an access point.\n\n"
    append s "| cell | library | instances | pins without an access point | verdict |\n|---|---|---|---|---|\n"
    foreach m $masters {
        set n "not read"; set p "not read"
        if {$have_inst} { set n [expr {[dict exists $inst $m] ? [llength [dict get $inst $m]] : 0}] }
        if {$have_pa} { set p [expr {[dict exists $pav rows $m] ? [dict get $pav rows $m] : 0}] }
        if {$m in $cells} {
            set lib "project (pins table)"
            # FAIL on either figure a step read past its limit; pass only when both were read.
            if {($have_inst && ($n == 0 || ($min ne "" && $n < $min))) || ($have_pa && $max ne "" && $p > $max)} {
                set v FAIL
            } elseif {$have_inst && $have_pa && $max ne "" && $min ne ""} {
                set v pass
            } else {
                set v "not judged"
            }
        } else {
            set lib [expr {[string match sg13g2_* $m] ? "kit" : "other"}]
            set v "listed"
        }
        append s "| $m | $lib | $n | $p | $v |\n"
    }
    if {[dict exists $census pin_access]} {
        set pa [dict get $census pin_access]
        append s "\nRouter pin access: [expr {[dict get $pa complete] ? "complete" : "stopped without completing"}]"
        if {[dict size [dict get $pa totals]]} {
            append s "; totals [join [lmap {k v} [dict get $pa totals] {format "#%s %s" $k $v}] {, }]"
        }
        append s ".\n"
        set ports [dict get $pa ports]
        append s "Block ports without an access point: [llength $ports] (limit block_port_access_failures_max $pmax)"
        append s "[expr {[llength $ports] ? ": [join $ports {, }]" : ""}].\n"
    } else {
        append s "\nRouter pin access: not read.\n"
    }
    set failures {}
    foreach k {every_cell pin_access_verdict} {
        if {[dict exists $census $k]} { lappend failures {*}[dict get $census $k failures] }
    }
    # pass only when both steps judged: a report of steps that did not run is no pass.
    set unread {}
    if {![dict exists $census every_cell]} { lappend unread "the instances (cells step)" }
    if {![dict exists $census pin_access_verdict]} { lappend unread "the pin access (pin_access step)" }
    if {[llength $failures]} {
        set result FAIL
    } elseif {[llength $unread]} {
        set result "not judged (not read: [join $unread {, }])"
    } else {
        set result pass
    }
    append s "\nResult: $result\n"
    foreach f $failures { append s "- $f\n" }
    set fh [open [file join $rep cells.md] w]; puts -nonewline $fh $s; close $fh
}

proc block::run_drc {o} {
    set build [dict get $o build]
    set kit [dict get $o kit]
    set py [python]
    set deck [kit_file $kit libs.tech/klayout/tech/drc/run_drc.py]
    set d [file join [work $build] drc]
    file delete -force $d; file mkdir $d
    # ORFS rewrites 6_final.gds on every make gds/drc/lvs: check a copy.
    set gds [file join $d [design].gds]
    file copy [need [file join [results_dir $build] 6_final.gds] "ORFS GDS"] $gds
    set log [file join $d drc.log]
    # Density rules cannot be met on a block this small (they belong to the chip level); --density_thr
    # is the deck's thread count even with --no_density. It runs on one thread: a threaded run of the kit's deck crashed here once (KLayout 0.30.8, signal
    # 11 in a worker thread, tl::Worker::run in its backtrace, on the routed block of commit 0efb386, whose
    # reruns passed), as KLayout's tracker reports for this deck ("iHP DRC causes segfaults randomly",
    # KLayout/klayout on GitHub); one thread took 37 s on that block against about 40 s with three.
    set code [gate::run_watched "block: DRC" $log block::deck_progress $py $deck --path=$gds --topcell=[design] \
        --run_dir=[file join $d run] --no_density --mp=1 --density_thr=1]
    set n [judge_drc [drc_report $build] [design]]
    set max [spec::limit drc_errors_max]
    if {$code != 0} { error "DRC: run_drc.py exited $code with $n errors in its report (see $log)" }
    return "DRC: $n errors (limit $max)"
}

proc block::run_lvs {o} {
    set build [dict get $o build]
    set kit [dict get $o kit]
    set py [python]
    set deck [kit_file $kit libs.tech/klayout/tech/lvs/run_lvs.py]
    if {[auto_execok openroad] eq ""} { error "tool 'openroad' is not on PATH" }
    set d [file join [work $build] lvs]
    file delete -force $d; file mkdir $d
    set r [results_dir $build]
    set kitcdl [kit_cdl $kit]
    set cdls [list $kitcdl]
    foreach cell [spec::cells] { lappend cdls [cell_view [dict get $o cells] $cell cdl] }
    # The flow's own CDL leaves out the decap and filler cells, which hold transistors: write it again
    # with them, then append every subcircuit the reference needs.
    set top [file join $d top.cdl]
    set script [file join $d write_cdl.tcl]
    set fh [open $script w]
    puts $fh "read_db [list [need [file join $r 6_final.odb] {ORFS database}]]"
    puts $fh "write_cdl -include_fillers -masters [list $cdls] [list $top]"
    close $fh
    set code [gate::run_watched "block: LVS netlist (openroad write_cdl)" [file join $d write_cdl.log] {} \
        openroad -no_init -exit $script]
    if {$code != 0} { error "LVS: openroad write_cdl exited $code (see $d/write_cdl.log)" }
    need $top "block CDL"
    set full [file join $d [design].cdl]
    set out [open $full w]
    foreach f [concat [list $top] $cdls] {
        set fh [open $f]; puts $out [read $fh]; close $fh
    }
    close $out
    set gds [file join $d [design].gds]
    file copy [need [file join $r 6_final.gds] "ORFS GDS"] $gds
    # Deep mode. A flat run of the deck (tried once, on the earlier block of one chain with ports d, q, si,
    # so) matched the devices and nets (KLayout's cross-reference: top circuit "Match"), yet reported
    # "Netlists don't match": flattening puts the cells' pin labels on the top nets, so each top port of
    # the extracted netlist carries a merged name, the cell pin's and the port's (`X|q[7]`, `X|so`,
    # `A|d[0]`, `A|clk`), and the deck's strict port check (flag_missing_ports) finds none of the
    # reference's port names. No two ports share a net: in the routed netlist each chain's q_k[7] and
    # so_k have buffers of their own. Deep mode keeps each cell's labels inside the cell.
    set log [file join $d lvs.log]
    set code [gate::run_watched "block: LVS" $log block::deck_progress $py $deck --layout=$gds --netlist=$full \
        --topcell=[design] --run_dir=[file join $d run] --run_mode=deep]
    lvs_outcome [lvs_log $build]
    if {$code != 0} { error "LVS: run_lvs.py exited $code (see $log)" }
    return "LVS: netlists match (deep mode)"
}

proc block::run_sta {o} {
    set build [dict get $o build]
    set log [file join [work $build] sta.log]
    set code [gate::run_watched "block: STA (flow/sta.tcl)" $log {} [info nameofexecutable] [file join [root] flow sta.tcl] \
        -build $build -results [results_dir $build] -libs [dict get $o libs] -kit [dict get $o kit] \
        -sdc [file join [work $build] [design].sdc] \
        {*}[expr {[dict exists $o spec] ? [list -spec [dict get $o spec]] : {}}]]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$code != 0 || ![regexp -line {^STA: pass (.*)$} $text -> detail]} {
        if {![regexp -line {^STA: fail (.*)$} $text -> why]} { set why "exit $code, no verdict (see $log)" }
        error "STA: $why"
    }
    return "STA: $detail"
}

proc block::main {argv} {
    set o [gate::opts $argv {spec}]
    set build [dict get $o build]
    foreach {k v} [list cells [file join $build cells] libs [file join $build lib] kit [set block::default_kit]] {
        if {![dict exists $o $k]} { dict set o $k $v }
    }
    foreach k {cells libs} { dict set o $k [file normalize [dict get $o $k]] }
    # Everything the run writes goes beside its verdict: build/, or for a narrowed run (-spec) the
    # scratch folder gate::opts chose; the inputs above still default to -build's.
    set build [file dirname [gate::results]]
    dict set o build $build
    # Reports of an earlier run must not stand in for checks this run does not reach.
    file delete -force [gate::reports block] [file join [work $build] drc] [file join [work $build] lvs] \
        [file join [work $build] sta.log]
    set rep [gate::reports block]
    # What this run read, for the tests that re-run STA on its results.
    file mkdir [work $build]
    set fh [open [file join [work $build] inputs.txt] w]
    puts $fh [dict filter $o key cells libs kit]
    close $fh
    # An empty or incomplete table, or a missing kit, fails the gate before the ORFS run, not minutes
    # later at DRC or STA.
    set bad [spec_problems]
    if {[llength $bad]} { gate::fail block "specification: [join $bad {; }]" }
    kit_dir [dict get $o kit]
    set lines {}; set failures {}
    # ORFS first; without its results the checks cannot run and the gate fails on that alone. After a
    # failed ORFS run the pin access is still read, when a log holds it (a pin without an access point
    # stops ORFS in its global routing), so that the report names the cell.
    set block::census {}
    # The netlist step writes the netlist ORFS reads: without it (or with a cell short or a contention
    # in it) ORFS does not run.
    foreach step {netlist orfs cells bus pin_access drc lvs sta} {
        set t0 [clock milliseconds]
        set code [catch {run_$step $o} msg]
        set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$code} {
            lappend failures $msg
            lappend lines "$step: FAIL ($dt s) $msg"
            puts "block: $step failed ($dt s): $msg"
            if {$step eq "netlist"} break
            if {$step eq "orfs"} {
                set after [pin_access_after_orfs_failure $o]
                if {[dict exists $after line]} { lappend lines [dict get $after line] }
                if {[dict exists $after failure]} {
                    lappend failures [dict get $after failure]
                    puts "block: pin_access failed ([dict get $after log]): [dict get $after failure]"
                }
                break
            }
        } else {
            lappend lines "$step: pass ($dt s) $msg"
            puts "block: $step passed ($dt s): $msg"
        }
    }
    write_cells_report $rep
    write_bus_report $rep
    set fh [open [file join $rep summary.txt] w]; puts $fh [join $lines \n]; close $fh
    if {[llength $failures]} { gate::fail block [join $failures "; "] }
    gate::pass block [join [lrange [split [join $lines \n] \n] 0 end] "; "]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {block::main $::argv} msg]} { gate::fail block "block.tcl: $msg" }
}
