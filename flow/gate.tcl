# Shared helper for the step scripts (flow/<step>.tcl): options, gate results, tool and file checks.
# Source it first:  source [file join [file dirname [info script]] gate.tcl]
#
#   set o [gate::opts $argv ?NARROWING?]
#                                -cell C -root DIR -build DIR -scratch DIR and any other "-key value"
#                                pairs -> dict. Defaults: root = the repository, build = root/build,
#                                cell = "" (none). A flag with no value (last word, or followed by
#                                another -key) gets 1. Also sets gate::root and gate::build for the
#                                procs below, gate::current from "-gate" when given, and reads the
#                                specification under root (or -spec FILE when given).
#                                NARROWING: the step's options that narrow its check (-cell always
#                                does). A run with one of them judges less than the specification
#                                names, so its verdict never goes to the product's build/results: it is
#                                written under the scratch folder the run was handed, -scratch DIR or a
#                                -build other than the repository's build/ (DIR/results/GATE.pass|fail).
#                                Without either, the run stops (exit 2) and writes no result.
#   gate::parse_opts ARGV ?DEFAULTS?   the "-key value" words as a dict, and nothing else (no spec read,
#                                no verdict folder): for scripts that write no verdict.
#   gate::pass GATE ?detail?     writes RESULTS/GATE.pass (removing GATE.fail), prints
#                                "VERDICT: pass GATE detail", returns. RESULTS: gate::results_dir.
#   gate::fail GATE reason       writes RESULTS/GATE.fail (removing GATE.pass), prints
#                                "VERDICT: fail GATE reason", exits 1.
#   gate::cells O                the cells a step judges: -cell's names, each checked against the
#                                specification's pins table (an unknown name stops the run with exit 2,
#                                naming the known cells, and writes no result), or every cell of the
#                                table; an empty table fails the current gate.
#   gate::corners                every corner of the specification; an empty table fails the current gate.
#   gate::expect_count GATE WHAT GOT WANT   fails GATE unless GOT == WANT (a set judged that is smaller
#                                or larger than the specification names).
#   gate::require_tool ?GATE? NAME   fails the gate when NAME is not on PATH; returns its path.
#   gate::require_file ?GATE? PATH   fails the gate when PATH is missing or empty; returns PATH.
#                                Without GATE both use gate::current: the "-gate" option if given,
#                                else the running script's name (flow/drc.tcl -> drc).
#   gate::run args               exec without throwing: returns {exit_code output} (stderr merged);
#                                127 when the command cannot start.
#   gate::reports GATE           build/reports/GATE (created): where a gate writes its reports; for a narrowed
#                                run handed -scratch DIR, DIR/reports/GATE, beside its verdict.
#   gate::run_watched LABEL LOG FILTER CMD...
#                                the one runner of a long tool run (block, drc, lvs): runs CMD (stderr merged)
#                                with its whole output in the file LOG, and prints progress so that no minute
#                                passes without a line: "LABEL: started at HH:MM:SS"; "LABEL: TEXT" for each
#                                output line on which `{*}FILTER line` returns a non-empty TEXT (FILTER empty:
#                                no output line is printed); "LABEL: still running, N s since the start, no
#                                news for N.N s" after gate::heartbeat_ms without a printed line; and
#                                "LABEL: ended at HH:MM:SS after N s, exit code C". Returns the exit code
#                                (127 when CMD cannot start; 1 when it was killed by a signal).
# A result file holds one line: the reason (fail) or the detail (pass).
source [file join [file dirname [info script]] spec.tcl]
namespace eval gate {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # The repository this file belongs to, and its build folder: the product's verdicts live in
    # REPO/build/results, and only a run that judges the whole specification writes there.
    variable repo $root
    variable build [file join $root build]
    variable results_dir [file join $root build results]
    variable current [file rootname [file tail $::argv0]]
    # gate::run_watched prints a line at least this often (progress only: nothing is judged by it).
    variable heartbeat_ms 30000
}

# Stops the run with exit 2 and no result written (a usage error: the run judged nothing).
proc gate::usage_stop {msg} {
    puts "ERROR: $msg"
    puts "no result written"
    flush stdout
    exit 2
}

# The words "-key value ..." of ARGV as a dict on top of DEFAULTS, nothing else: no specification read,
# no verdict folder chosen (for a script that is no gate, flow/resim.tcl). A flag with no value gets 1.
proc gate::parse_opts {argv {defaults {}}} {
    set o $defaults
    set i 0
    while {$i < [llength $argv]} {
        set w [lindex $argv $i]
        if {![string match -* $w]} { error "gate::opts: expected -key, got '$w'" }
        set key [string range $w 1 end]
        set next [lindex $argv [expr {$i + 1}]]
        # A following word that starts with "-" is the next key unless it is a number (-offset -1).
        if {$i + 1 >= [llength $argv] || ([string match -* $next] && ![string is double -strict $next])} {
            dict set o $key 1; incr i
        } else {
            dict set o $key $next; incr i 2
        }
    }
    return $o
}

proc gate::opts {argv {narrowing {}}} {
    variable root; variable build; variable current; variable repo; variable results_dir
    set o [parse_opts $argv [dict create cell "" root $root build ""]]
    dict set o root [file normalize [dict get $o root]]
    if {[dict get $o build] eq ""} { dict set o build [file join [dict get $o root] build] }
    dict set o build [file normalize [dict get $o build]]
    set root [dict get $o root]
    set build [dict get $o build]
    if {[dict exists $o gate]} { set current [dict get $o gate] }
    if {[dict exists $o spec]} { spec::set_file [dict get $o spec] } else { spec::set_file [file join $root docs spec.md] }
    # Where the verdict goes.
    set results_dir [file join $build results]
    set given {}
    foreach k [concat cell $narrowing] {
        # A flag set to 0 (-netlist-any 0) is off.
        if {[dict exists $o $k] && [dict get $o $k] ni {"" 0}} { lappend given -$k }
    }
    if {[dict exists $o scratch]} {
        dict set o scratch [file normalize [dict get $o scratch]]
        if {[file join [dict get $o scratch] results] eq [file join $repo build results]} {
            usage_stop "-scratch [dict get $o scratch] is the product's build folder, not a scratch folder"
        }
        if {[llength $given]} { set results_dir [file join [dict get $o scratch] results] }
    } elseif {[llength $given] && $build eq [file join $repo build]} {
        usage_stop "option(s) [join $given { }] narrow the check below what the specification names:\
            give -scratch DIR (the verdict is then written under DIR/results, never build/results)"
    }
    return $o
}

# Where gate::pass and gate::fail write (set by gate::opts).
proc gate::results {} { variable results_dir; return $results_dir }

proc gate::cells {o} {
    variable current
    if {[catch {spec::cells} known]} { fail $current $known }
    set names [dict get $o cell]
    if {$names eq ""} { return $known }
    if {[catch {spec::check_cells $names} msg]} { usage_stop $msg }
    return $names
}

proc gate::corners {} {
    variable current
    if {[catch {spec::corners} c]} { fail $current $c }
    return $c
}

proc gate::expect_count {gate what got want} {
    if {$got != $want} { fail $gate "judged $got $what, the specification names $want" }
}

proc gate::result {gate verdict text} {
    variable results_dir
    set dir $results_dir
    file mkdir $dir
    set other [expr {$verdict eq "pass" ? "fail" : "pass"}]
    file delete -force [file join $dir $gate.$other]
    set fh [open [file join $dir $gate.$verdict] w]
    puts $fh [string map {\n " | "} $text]
    close $fh
    puts "VERDICT: $verdict $gate $text"
    flush stdout
}

proc gate::pass {gate {detail ""}} { result $gate pass $detail }

proc gate::fail {gate reason} {
    result $gate fail $reason
    exit 1
}

# One argument: NAME for the current gate; two: GATE NAME.
proc gate::gate_and {words} {
    variable current
    switch [llength $words] {
        1 { return [list $current [lindex $words 0]] }
        2 { return $words }
        default { error "wrong # args: expected ?GATE? NAME" }
    }
}

proc gate::require_tool {args} {
    lassign [gate_and $args] gate name
    set p [auto_execok $name]
    if {$p eq ""} { fail $gate "tool '$name' is not on PATH" }
    return [lindex $p 0]
}

proc gate::require_file {args} {
    lassign [gate_and $args] gate path
    if {![file exists $path]} { fail $gate "missing file: $path" }
    if {[file size $path] == 0} { fail $gate "empty file: $path" }
    return $path
}

proc gate::run {args} {
    set code [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    if {$code == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    # exec appends this line to the output of a non-zero exit; it is not the tool's.
    regsub {\n?child process exited abnormally$} $out {} out
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 127 $out]
}

proc gate::reports {gate} {
    variable results_dir
    # Beside the verdict: BUILD/reports/GATE, or SCRATCH/reports/GATE for a narrowed run handed -scratch.
    set d [file join [file dirname $results_dir] reports $gate]
    file mkdir $d
    return $d
}

proc gate::say {text} { puts $text; flush stdout }

proc gate::run_watched {label log filter args} {
    variable heartbeat_ms
    variable watch
    file mkdir [file dirname $log]
    set lf [open $log w]
    set t0 [clock milliseconds]
    say "$label: started at [clock format [expr {$t0 / 1000}] -format %T]"
    if {[catch {open |[concat $args [list 2>@1]] r} ch]} {
        puts $lf "could not run: $ch"; close $lf
        say "$label: could not start: $ch"
        return 127
    }
    fconfigure $ch -blocking 0 -buffering line
    # watch(ID,said): when a line was last printed; watch(ID,done): set at the end of the output.
    set id [incr watch(runs)]
    set watch($id,start) $t0
    set watch($id,said) $t0
    fileevent $ch readable [list gate::watch_read $id $ch $lf $label $filter]
    set watch($id,timer) [after $heartbeat_ms [list gate::watch_beat $id $label]]
    vwait gate::watch($id,done)
    after cancel $watch($id,timer)
    fconfigure $ch -blocking 1
    set code 0
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code 1; puts $lf "close: $msg" }
    }
    close $lf
    array unset watch $id,*
    set t1 [clock milliseconds]
    say [format "%s: ended at %s after %d s, exit code %d" $label [clock format [expr {$t1 / 1000}] -format %T] \
        [expr {($t1 - $t0) / 1000}] $code]
    return $code
}
# fileevent handler of run_watched: copies each line to the log, prints the filter's text for it.
proc gate::watch_read {id ch lf label filter} {
    variable watch
    while {[gets $ch line] >= 0} {
        puts $lf $line
        if {![llength $filter]} continue
        # An error in a fileevent handler would remove the handler and leave run_watched waiting forever.
        if {[catch {{*}$filter $line} t]} { puts $lf "run_watched: the line filter failed: $t"; continue }
        if {$t ne ""} {
            say "$label: $t"
            set watch($id,said) [clock milliseconds]
        }
    }
    if {[eof $ch]} { fileevent $ch readable {}; set watch($id,done) 1 }
}
# Timer of run_watched: a line when nothing was printed for heartbeat_ms; re-arms itself.
proc gate::watch_beat {id label} {
    variable watch; variable heartbeat_ms
    set now [clock milliseconds]
    set since [expr {$now - $watch($id,said)}]
    if {$since >= $heartbeat_ms} {
        say [format "%s: still running, %d s since the start, no news for %.1f s" $label \
            [expr {($now - $watch($id,start)) / 1000}] [expr {$since / 1000.0}]]
        set watch($id,said) $now
        set since 0
    }
    set watch($id,timer) [after [expr {$heartbeat_ms - $since}] [list gate::watch_beat $id $label]]
}

# ---- Command line, used by the Makefile (not by the step scripts) ----
#   tclsh flow/gate.tcl stage GATE ?-by-exit? SCRIPT... ?-- ARGS...?
#       Removes GATE's old result, runs each SCRIPT (tclsh SCRIPT ARGS, from the repository root) in turn
#       until one exits non-zero, copying its output to stdout and build/logs/GATE.log, and writes the
#       wall time to build/times.txt ("GATE seconds", one line a stage). A script that is missing, exits
#       non-zero without GATE.fail, or exits 0 without GATE.pass fails GATE (a step that cannot run
#       fails); -by-exit: the exit code alone decides (for tests/run.tcl). Exits 0 only when GATE passed.
#       ARGS with -cell C (make STEP CELL=C) must carry -scratch DIR: the verdict goes to DIR/results
#       and no time is recorded; a C that is not a cell of the specification stops the stage (exit 2)
#       before any result is touched.
#   tclsh flow/gate.tcl summary GATE... ?-repeat LOG?
#       Prints each gate's result and the stage times; with -repeat, repeats the last
#       "N passed, N failed" line of LOG last. Exits 1 when any gate did not pass.
proc gate::times_file {} { variable build; return [file join $build times.txt] }

proc gate::record_time {name seconds} {
    set f [times_file]
    set lines {}
    if {[file exists $f]} {
        set fh [open $f]
        foreach l [split [string trim [read $fh]] \n] { if {$l ne "" && [lindex $l 0] ne $name} { lappend lines $l } }
        close $fh
    }
    lappend lines [format "%s %.1f" $name $seconds]
    file mkdir [file dirname $f]
    set fh [open $f w]; puts $fh [join $lines \n]; close $fh
}

proc gate::stage {argv} {
    variable root; variable build; variable results_dir
    set name [lindex $argv 0]
    set by_exit 0; set scripts {}; set args {}
    set rest [lrange $argv 1 end]
    if {[set i [lsearch -exact $rest --]] >= 0} {
        set args [lrange $rest [expr {$i + 1}] end]; set rest [lrange $rest 0 [expr {$i - 1}]]
    }
    foreach w $rest { if {$w eq "-by-exit"} { set by_exit 1 } else { lappend scripts $w } }
    # A run on named cells (make STEP CELL=...) is handed a scratch folder: its verdict goes there,
    # and a name that is not a cell of the specification stops it before any result is touched.
    set results [file join $build results]
    set scratch ""
    if {[set i [lsearch -exact $args -scratch]] >= 0} { set scratch [file normalize [lindex $args [expr {$i + 1}]]] }
    if {[set i [lsearch -exact $args -cell]] >= 0} {
        spec::set_file [file join $root docs spec.md]
        if {[catch {spec::check_cells [lindex $args [expr {$i + 1}]]} msg]} {
            puts "== stage $name: not run: $msg"
            puts "no result written"
            return 2
        }
        if {$scratch eq ""} {
            puts "== stage $name: not run: -cell narrows the check and no -scratch folder was given"
            puts "no result written"
            return 2
        }
    }
    if {$scratch ne ""} { set results [file join $scratch results] }
    set results_dir $results
    file mkdir $results [file join $build logs]
    file delete -force $results/$name.pass $results/$name.fail
    set logname [expr {$scratch eq "" ? $name : "$name.[file tail $scratch]"}]
    set log [open [file join $build logs $logname.log] w]
    puts "== stage $name: [join $scripts { then }][expr {$scratch eq "" ? "" : " (verdict under $results)"}]"
    set t0 [clock milliseconds]
    set code 0; set why ""
    cd $root
    foreach s $scripts {
        if {![file exists $s]} { set code 1; set why "$s does not exist"; break }
        set ch [open |[list [info nameofexecutable] $s {*}$args 2>@1] r]
        while {[gets $ch line] >= 0} { puts $line; puts $log $line; flush stdout }
        set code 0
        if {[catch {close $ch} msg opts]} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        if {$code != 0} { set why "$s exited $code without writing [file tail $results]/$name.fail"; break }
    }
    close $log
    if {$scratch eq ""} { record_time $name [expr {([clock milliseconds] - $t0) / 1000.0}] }
    # Decide from the files and the exit code together: a fail wins over a pass.
    if {$by_exit} {
        if {$code == 0} { result $name pass "[join $scripts] exited 0" } else { result $name fail "[join $scripts] exited $code" }
    } elseif {$code != 0} {
        file delete -force $results/$name.pass
        if {![file exists $results/$name.fail]} { result $name fail $why }
    } elseif {![file exists $results/$name.pass] && ![file exists $results/$name.fail]} {
        result $name fail "[join $scripts { and }] exited 0 but wrote no result for gate $name"
    }
    return [expr {[file exists $results/$name.pass] ? 0 : 1}]
}

proc gate::summary {argv} {
    variable build
    set repeat ""
    if {[set i [lsearch -exact $argv -repeat]] >= 0} {
        set repeat [lindex $argv [expr {$i + 1}]]; set argv [lreplace $argv $i [expr {$i + 1}]]
    }
    set bad 0
    puts "gate results (build/results):"
    foreach g $argv {
        set f [file join $build results $g]
        if {[file exists $f.pass]} { set v pass; set r [string trim [read_text $f.pass]]
        } elseif {[file exists $f.fail]} { set v fail; set r [string trim [read_text $f.fail]]; incr bad
        } else { set v "not run"; set r "no result file"; incr bad }
        puts [format "  %-8s %-11s %s" $v $g $r]
    }
    puts "stage times (s), build/times.txt:"
    if {[file exists [times_file]]} {
        foreach l [split [string trim [read_text [times_file]]] \n] { puts [format "  %-11s %s" {*}$l] }
    } else { puts "  none recorded" }
    puts "gates not passed: $bad of [llength $argv]"
    if {$repeat ne ""} {
        set last ""
        if {[file exists $repeat]} {
            foreach l [split [read_text $repeat] \n] { if {[regexp {^[0-9]+ passed, [0-9]+ failed$} $l]} { set last $l } }
        }
        if {$last eq ""} { puts "$repeat has no 'N passed, N failed' line: the runner did not finish"; set last "0 passed, 1 failed" }
        puts $last
    }
    return [expr {$bad == 0}]
}

proc gate::read_text {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    switch -- [lindex $::argv 0] {
        stage   { exit [gate::stage [lrange $::argv 1 end]] }
        summary { exit [expr {![gate::summary [lrange $::argv 1 end]]}] }
        default { puts stderr "usage: tclsh flow/gate.tcl stage GATE ?-by-exit? SCRIPT... ?-- ARGS? | summary GATE... ?-repeat LOG?"; exit 2 }
    }
}
