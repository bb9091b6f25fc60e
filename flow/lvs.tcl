# Gate "lvs": for each cell three parts, all of which must pass.
#   cell       the kit's KLayout LVS (run_lvs.py) of build/cells/C/C.gds against the xschem CDL C.cdl
#   wrapper    the same deck (--run_mode=deep) on a wrapper wrap_C: its GDS holds one instance of C and
#              labels the wrapper's nets with the port names at C's pin shapes (flow/lvs_wrap.py); its
#              CDL instantiates C positionally in the specification's port order, with C's .subckt
#              from C.cdl appended. Both tools match top-level pins by name, so only this part sees two
#              ports swapped in the .subckt line.
#   portorder  flow/portorder.tcl: the .subckt, LEF, Liberty and Verilog pin orders equal the spec's.
# KLayout's LVS exits 0 on a mismatch: each run is judged from the deck's log, which must say
# "Congratulations! Netlists match." (a log with "Netlists don't match", neither line, or no log fails).
#   tclsh flow/lvs.tcl ?-cell "C ..."? ?-build DIR? ?-root DIR? ?-scratch DIR? ?-lib DIR? ?-spec FILE? ?-parts "cell wrapper portorder"?
#     -lib     passed to flow/portorder.tcl (default: the repository's lib/)
#     -parts   runs only the parts named
#   -cell, -parts, -lib and -spec FILE (another specification than docs/spec.md) narrow the check: the verdict goes under -scratch DIR (or a -build other than
#   the repository's build/), never build/results (gate::opts); an unknown -cell name stops the run with
#   exit 2 and no result (gate::cells), and so does an unknown or empty -parts.
#   tclsh flow/lvs.tcl -judge LOG      judge one saved deck log only (no LVS run; result name lvs_judge)
# The set judged is every cell of the spec's pins table (an empty table fails) times the parts. Each
# deck run prints when it starts, every 30 s while it runs and when it ends (gate::run_watched).
# Reports: build/reports/lvs/C/{cell,wrapper}/ (run folders), C/wrap_C.{gds,cdl}, C/portorder/ (the
# port-order run's own verdict folder), summary.txt.
source [file join [file dirname [info script]] signoff.tcl]
namespace eval lvs {
    variable all_parts {cell wrapper portorder}
}

# "match", or an error saying why the log does not show a match.
proc lvs::judge_log {log} {
    if {![file exists $log]} { error "missing LVS log: $log" }
    set fh [open $log]; set text [read $fh]; close $fh
    set yes [regexp {Congratulations! Netlists match\.} $text]
    set no [regexp {Netlists don't match} $text]
    if {$yes && !$no} { return match }
    if {$no} { error "netlists don't match (see $log)" }
    error "no LVS verdict in $log (the run stopped early or the log is cut)"
}

# Runs the kit's run_lvs.py into a fresh folder; returns the deck's log path (named after the layout).
proc lvs::run_deck {gds cdl top dir args} {
    file delete -force $dir
    file mkdir $dir
    set deck [signoff::kit_file libs.tech/klayout/tech/lvs/run_lvs.py]
    set code [gate::run_watched "lvs: kit LVS (run_lvs.py) of $top against [file tail $cdl]" [file join $dir run_lvs.out] {} \
                 [signoff::python] $deck --layout=$gds --netlist=$cdl --topcell=$top --run_dir=$dir {*}$args]
    if {$code != 0} { error "run_lvs.py exited $code: [string range [gate::read_text [file join $dir run_lvs.out]] end-400 end]" }
    return [file join $dir [file rootname [file tail $gds]].log]
}

# The .subckt block of CELL in a CDL text, from its .subckt line to its .ends line.
proc lvs::subckt_block {text cell} {
    set out {}; set on 0
    foreach line [split $text \n] {
        if {!$on && [regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell](\\s|\$)" $line]} { set on 1 }
        if {$on} {
            lappend out $line
            if {[regexp -nocase {^\.ends\M} $line]} { return [join $out \n] }
        }
    }
    error "no complete .subckt $cell ... .ends block"
}

proc lvs::wrapper {o cell gds cdl dir} {
    set ports [signoff::ports $cell]
    set wgds [file join $dir wrap_$cell.gds]
    set wcdl [file join $dir wrap_$cell.cdl]
    lassign [gate::run [signoff::python] [file join $signoff::flow lvs_wrap.py] $gds $cell $ports $wgds] code out
    if {$code != 0} { error "lvs_wrap.py exited $code: [string range $out end-400 end]" }
    set block [subckt_block [signoff::slurp $cdl] $cell]
    set fh [open $wcdl w]
    puts $fh "* positional wrapper written by flow/lvs.tcl: $cell's ports in the specification's order"
    puts $fh ".subckt wrap_$cell $ports"
    puts $fh "Xwrapped $ports $cell"
    puts $fh ".ends"
    puts $fh $block
    close $fh
    # KLayout's flat mode fails even a correct hierarchical wrapper: deep mode keeps the instance.
    return [judge_log [run_deck $wgds $wcdl wrap_$cell [file join $dir wrapper] --run_mode=deep]]
}

proc lvs::main {argv} {
    variable all_parts
    set o [gate::opts $argv {parts lib spec}]
    if {[dict exists $o judge]} {
        # Its own result name, so that judging a saved log never stands for the lvs gate.
        if {[catch {judge_log [dict get $o judge]} msg]} { gate::fail lvs_judge $msg }
        gate::pass lvs_judge "[dict get $o judge]: netlists match (saved log judged, LVS not run)"
        return
    }
    set parts [expr {[dict exists $o parts] ? [dict get $o parts] : $all_parts}]
    if {![llength $parts]} { gate::usage_stop "-parts names no part ($all_parts)" }
    foreach p $parts {
        if {$p ni $all_parts} { gate::usage_stop "unknown part '$p' ($all_parts)" }
    }
    set cells [signoff::cells $o]
    signoff::python
    signoff::kit
    set reports [gate::reports lvs]
    set lines {}; set bad {}
    foreach cell $cells {
        # The layout and the netlist: for the LVS parts (the port-order part reads its own files).
        if {"cell" in $parts || "wrapper" in $parts} {
            set gds [signoff::product $o $cell gds]
            set cdl [signoff::product $o $cell cdl]
        }
        set dir [file join $reports $cell]
        file mkdir $dir
        foreach p $parts {
            switch $p {
                cell { set err [catch {judge_log [run_deck $gds $cdl $cell [file join $dir cell]]} msg] }
                wrapper { set err [catch {wrapper $o $cell $gds $cdl $dir} msg] }
                portorder {
                    # One cell: portorder's verdict goes to its own scratch folder, never to a results
                    # folder of the product.
                    set pdir [file join $dir portorder]
                    file delete -force $pdir
                    puts "lvs: $cell portorder: flow/portorder.tcl ([clock format [clock seconds] -format %T])"
                    flush stdout
                    lassign [gate::run [info nameofexecutable] [file join $signoff::flow portorder.tcl] \
                                 -cell $cell -root [dict get $o root] -build [dict get $o build] -scratch $pdir \
                                 {*}[expr {[dict exists $o lib] ? [list -lib [dict get $o lib]] : {}}] \
                                 {*}[expr {[dict exists $o spec] ? [list -spec [dict get $o spec]] : {}}]] code out
                    set err [expr {$code != 0 || ![file exists [file join $pdir results portorder.pass]]}]
                    set msg [expr {[regexp -line {^VERDICT: \S+ \S+ (.*)$} $out -> v] ? $v : [string range $out end-300 end]}]
                }
            }
            lappend lines "$cell $p: [expr {$err ? "FAIL" : "pass"}]: $msg"
            if {$err} { lappend bad "$cell $p: $msg" }
        }
    }
    set fh [open [file join $reports summary.txt] w]; puts $fh [join $lines \n]; close $fh
    if {[llength $bad]} { gate::fail lvs [join $bad "; "] }
    gate::pass lvs "[llength $cells] cell(s) x [llength $parts] part(s): $parts"
}

if {[info script] eq $::argv0} { lvs::main $argv }
