#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named on the command line) as separate tclsh processes, up to
# JOBS at once (default: the number of cores), prints a line as each file finishes (and every 30 s the
# files still running), then one line per test and the totals (files in the order named, sorted when
# none is named, whatever order they ran in):
#   N passed, N failed
# Exit status: 1 when any gate test failed, or a test file crashed or wrote no results; listed misses
# (failed fault tests) are counted as failed and written to build/tests/misses.txt for the unmet list,
# without failing the run.
set root [file normalize [file join [file dirname [info script]] ..]]
# Line by line, also into a pipe (the Makefile's stage wrapper reads this output as it comes).
fconfigure stdout -buffering line
cd $root
set files $argv
if {![llength $files]} { set files [lsort [glob -nocomplain tests/test_*.tcl]] }
if {![llength $files]} { puts "no test files found"; puts "0 passed, 1 failed"; exit 1 }
# JOBS from the Makefile; else the cores (nproc obeys OMP_NUM_THREADS, which the flow sets to 1).
set jobs [expr {[info exists env(JOBS)] && $env(JOBS) ne "" ? $env(JOBS) : [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}]
file mkdir build/tests
# The files that took longest start first, so that no long file starts last and runs alone on a core
# while the others are idle: each file's seconds from the last run that ran it (build/tests/durations.txt,
# which this runner writes), else from tests/durations.txt (one run's figures, kept in the repository for
# a fresh clone); a file with no figure starts before the others (it may be long); equal figures keep the
# sorted order (lsort is stable). Only the order depends on these figures.
proc read_durations {path} {
    set d {}
    if {![file readable $path]} { return $d }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    foreach l $lines {
        if {[regexp {^\s*(\S+\.tcl)\s+([0-9]+)\s*$} $l -> f s]} { dict set d $f $s }
    }
    return $d
}
set durations [dict merge [read_durations tests/durations.txt] [read_durations build/tests/durations.txt]]
set pending [lsort -decreasing -integer -index 1 [lmap f [lsort $files] {
    set t [file tail $f]
    list $f [expr {[dict exists $durations $t] ? [dict get $durations $t] : 1000000}]
}]]
set pending [lmap p $pending { lindex $p 0 }]
if {[lsort $pending] ne [lsort $files]} { puts "the start order lost or added a file: $pending"; puts "0 passed, 1 failed"; exit 1 }
puts "-- [llength $pending] test file(s), $jobs at once, in this order: [join [lmap f $pending { file tail $f }] { }]"
set took {}
set running {}
proc start {f} {
    global running root
    set base [file rootname [file tail $f]]
    file delete -force build/tests/$base.results
    set script "source [list $root/tests/lib.tcl]; set ::argv0 [list $f]; source [list $root/$f]; tl::finish"
    set ch [open |[list tclsh << $script 2>@1] r]
    fconfigure $ch -blocking 0
    set log [open build/tests/$base.log w]
    dict set running $ch [list $f [clock seconds] $log]
    fileevent $ch readable [list collect $ch]
}
proc collect {ch} {
    global running finished
    lassign [dict get $running $ch] f ts log
    puts -nonewline $log [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        catch {close $ch}
        close $log
        # A closed stdout (the output piped into a reader that quit) must not stop the file's handler:
        # an error here would leave the run waiting forever for this file.
        catch { puts "-- [file tail $f] finished in [expr {[clock seconds]-$ts}] s" }
        dict set ::took [file tail $f] [expr {[clock seconds]-$ts}]
        dict unset running $ch
        set finished 1
    }
}
# Progress: every 30 s, the test files still running and for how long, so that no minute passes silent.
proc heartbeat {} {
    global running
    if {[dict size $running]} {
        set now [clock seconds]
        set names [lmap {ch v} $running { format "%s (%d s)" [file tail [lindex $v 0]] [expr {$now - [lindex $v 1]}] }]
        catch { puts "-- still running: [join $names {, }]"; flush stdout }
    }
    after 30000 heartbeat
}
after 30000 heartbeat
set t0 [clock seconds]
while {[llength $pending] || [dict size $running]} {
    while {[llength $pending] && [dict size $running] < $jobs} {
        start [lindex $pending 0]; set pending [lrange $pending 1 end]
    }
    vwait finished
}
# This run's figures over the last run's (files not run this time keep theirs).
set all [read_durations build/tests/durations.txt]
dict for {f t} $took { dict set all $f $t }
set fh [open build/tests/durations.txt w]
foreach f [lsort [dict keys $all]] { puts $fh "$f [dict get $all $f]" }
close $fh
set passed 0; set failed 0; set gate_failed 0; set misses {}
foreach f $files {
    set base [file rootname [file tail $f]]
    set res build/tests/$base.results
    if {![file exists $res]} {
        puts "gate  fail  $base -- the test file crashed or wrote no results (see build/tests/$base.log)"
        catch {puts [exec tail -20 build/tests/$base.log]}
        incr failed; incr gate_failed; continue
    }
    set fh [open $res]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {![llength $lines] || [lindex $lines 0] eq ""} {
        puts "gate  fail  $base -- no test ran"; incr failed; incr gate_failed; continue
    }
    foreach l $lines {
        lassign $l kind name status reason
        puts [format "%-5s %-5s %s: %s%s" $kind $status $base $name [expr {$reason eq "" ? "" : " -- $reason"}]]
        if {$status eq "pass"} { incr passed } else {
            incr failed
            if {$kind eq "fault"} { lappend misses "$base: $name -- $reason" } else { incr gate_failed }
        }
    }
}
set fh [open build/tests/misses.txt w]; foreach m $misses { puts $fh $m }; close $fh
puts "tests took [expr {[clock seconds]-$t0}] s; gate failures: $gate_failed; listed misses: [llength $misses]"
puts "$passed passed, $failed failed"
exit [expr {$gate_failed > 0}]
