# Gate `block`: the scan-chain block (block/) placed and routed by ORFS on the platform ihp-sg13g2, then
# the kit's KLayout DRC and LVS on a copy of the merged GDS, then OpenSTA at every corner of the
# specification (flow/sta.tcl).
#   tclsh flow/block.tcl ?-cells DIR? ?-libs DIR? ?-kit NAME? ?-build DIR? ?-spec FILE -scratch DIR?
#     -cells  folder holding <cell>/<cell>.gds, .lef, .cdl for every cell of the spec's `pins` table
#             (default build/cells)
#     -libs   folder holding the project's Liberty of each corner (default build/lib)
#     -kit    the kit's folder under $PDK_ROOT (default ihp-sg13g2)
#     -spec   another specification: it narrows the check (flow/gate.tcl), so the verdict goes under
#             -scratch DIR or a -build other than the repository's build/
# Work folder build/block/ (orfs/, drc/, lvs/, the SDC, logs), reports build/reports/block/, result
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
# key: sdc::values, which fails an empty table too), limits (drc_errors_max and the timing's). Returns the
# problems.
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
        if {[catch {spec::limit drc_errors_max} e]} { lappend problems $e }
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
    lappend vars "BLOCK_LEFS=$lefs" "BLOCK_GDS=$gds" "BLOCK_CELLS=[spec::cells]"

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
    # Floorplan's dead-logic removal deletes instances silently: every project-cell instance that
    # synthesis kept must still be in the routed netlist, and the block must use at least one.
    set fh [open [need [file join $r 1_2_yosys.v] "ORFS result"]]; set syn [read $fh]; close $fh
    set fh [open [file join $r 6_final.v]]; set fin [read $fh]; close $fh
    set counts {}
    foreach cell [spec::cells] {
        set a [regexp -all "\\m$cell\\M" $syn]
        set b [regexp -all "\\m$cell\\M" $fin]
        if {$a != $b} { error "the routed netlist has $b instances of $cell, synthesis had $a" }
        if {$b} { lappend counts "$b $cell" }
    }
    if {![llength $counts]} { error "the routed block uses no project cell" }
    return "ORFS: routed [design] with [join $counts {, }] ([num_cores] threads, OR_SEED $or_seed)"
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
    # is the deck's thread count even with --no_density.
    set code [gate::run_watched "block: DRC" $log block::deck_progress $py $deck --path=$gds --topcell=[design] \
        --run_dir=[file join $d run] --no_density --mp=1 --density_thr=[num_cores]]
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
    # Deep mode. A flat run of the deck on this block (tried once on the routed block) matched the devices
    # and nets (KLayout's cross-reference: top circuit "Match"), yet reported "Netlists don't match":
    # flattening puts the cells' pin labels on the top nets, so each top port of the extracted netlist
    # carries a merged name, the cell pin's and the port's (`X|q[7]`, `X|so`, `A|d[0]`, `A|clk`), and the
    # deck's strict port check (flag_missing_ports) finds none of the reference's port names. No two
    # ports share a net: in the routed netlist q[7] and so have buffers of their own (output19,
    # output20). Deep mode keeps each cell's labels inside the cell.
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
    # ORFS first; without its results the checks cannot run and the gate fails on that alone.
    foreach step {orfs drc lvs sta} {
        set t0 [clock milliseconds]
        set code [catch {run_$step $o} msg]
        set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        if {$code} {
            lappend failures $msg
            lappend lines "$step: FAIL ($dt s) $msg"
            puts "block: $step failed ($dt s): $msg"
            if {$step eq "orfs"} break
        } else {
            lappend lines "$step: pass ($dt s) $msg"
            puts "block: $step passed ($dt s): $msg"
        }
    }
    set fh [open [file join $rep summary.txt] w]; puts $fh [join $lines \n]; close $fh
    if {[llength $failures]} { gate::fail block [join $failures "; "] }
    gate::pass block [join [lrange [split [join $lines \n] \n] 0 end] "; "]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {block::main $::argv} msg]} { gate::fail block "block.tcl: $msg" }
}
