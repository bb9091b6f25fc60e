# Test helpers shared by every tests/test_*.tcl file. Each test file runs in its own tclsh process
# (tests/run.tcl starts them, several at once) and calls:
#   gate NAME BODY   a check on the product (a cell, a view, the block); a failure fails CI
#   fault NAME BODY  a planted fault or damaged copy that a check must catch; a failure is a listed miss:
#                    it is counted as failed, printed on the unmet list, and does not fail CI
# BODY passes when it returns and fails when it raises an error (any error: a missing file, a crash, an
# unparsed line). Helpers below raise errors with a reason.
namespace eval tl {}
set ::tl::root [file normalize [file join [file dirname [info script]] ..]]
namespace eval tl {
    variable results {}
    variable build [file join $::tl::root build]
}
source [file join $::tl::root flow spec.tcl]

# The log line (not the results file) ends with the case's wall time, e.g. "[12.3 s]", to find slow cases.
proc tl::record {kind name status reason {seconds ""}} {
    variable results
    lappend results [list $kind $name $status $reason]
    set took [expr {$seconds eq "" ? "" : [format " \[%.1f s\]" $seconds]}]
    puts [format "%-5s %-5s %s%s%s" $kind $status $name [expr {$reason eq "" ? "" : " -- $reason"}] $took]
    flush stdout
}

proc tl::runbody {kind name body} {
    set t0 [clock milliseconds]
    set code [catch {uplevel #0 $body} msg]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$code == 0 || $code == 2} {
        record $kind $name pass "" $dt
    } else {
        record $kind $name fail [string range [string map {\n " | "} $msg] 0 600] $dt
    }
}

proc gate {name body} { tl::runbody gate $name $body }
proc fault {name body} { tl::runbody fault $name $body }

proc fail {msg} { error $msg }
proc assert {cond msg} {
    if {![uplevel 1 [list expr $cond]]} { error "assertion failed: $msg" }
}

# Run a command; returns {exit_code output}, stderr merged into the output, or written to FILE with
# -stderr FILE first. A command that cannot start gives code 127.
proc tl::run {args} {
    set err [list 2>@1]
    if {[lindex $args 0] eq "-stderr"} { set err [list 2> [lindex $args 1]]; set args [lrange $args 2 end] }
    set code [catch {exec -ignorestderr {*}$args {*}$err} out opts]
    if {$code == 0} { return [list 0 $out] }
    # exec appends this line to the output of a non-zero exit; it is not the command's.
    regsub {\n?child process exited abnormally$} $out {} out
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    return [list 127 $out]
}

# Expect a command to fail (non-zero exit); error out when it passes.
proc tl::expect_fail {what args} {
    lassign [tl::run {*}$args] code out
    if {$code == 0} { error "$what: expected a failure, the check passed:\n[string range $out end-1500 end]" }
    return $out
}
proc tl::expect_pass {what args} {
    lassign [tl::run {*}$args] code out
    if {$code != 0} { error "$what: expected a pass, got exit $code:\n[string range $out end-1500 end]" }
    return $out
}

# A fresh scratch folder for one test: build/tests/<file>/<name>
proc tl::scratch {name} {
    variable build
    set d [file join $build tests [file rootname [file tail $::argv0]] $name]
    file delete -force $d
    file mkdir $d
    return $d
}

# A copy of the project's sources (what git tracks, as in the work tree) in a scratch folder, for a patch.
proc tl::source_copy {name} {
    set d [scratch $name]
    set files [exec git -C $::tl::root ls-files --cached --others --exclude-standard]
    foreach f [split $files \n] {
        if {$f eq "" || ![file exists [file join $::tl::root $f]]} continue
        file mkdir [file dirname [file join $d $f]]
        file copy -force [file join $::tl::root $f] [file join $d $f]
    }
    return $d
}

# Apply a patch file (relative to tests/patches or absolute) to a folder; error if it does not apply.
proc tl::apply_patch {patch dir} {
    if {[file pathtype $patch] ne "absolute"} { set patch [file join $::tl::root tests patches $patch] }
    if {![file readable $patch]} { error "patch $patch not readable" }
    set fh [open $patch]; set head [read $fh 400]; close $fh
    if {![string match -nocase "*deliberate test bug*" [join [lrange [split $head \n] 0 2] \n]]} {
        error "patch $patch does not say in its first lines that it is a deliberate test bug"
    }
    lassign [tl::run patch -p1 -d $dir -i $patch] code out
    if {$code != 0} { error "patch $patch did not apply:\n$out" }
}

proc tl::read_file {path} {
    if {![file readable $path]} { error "missing file: $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}
proc tl::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# Called at the end of each test file (tests/run.tcl appends it): writes the results for the runner.
proc tl::finish {} {
    variable results
    set out [file join $::tl::build tests [file rootname [file tail $::argv0]].results]
    file mkdir [file dirname $out]
    set fh [open $out w]
    foreach r $results { puts $fh $r }
    close $fh
}

# The tests' own reader of a specification's text, apart from flow/spec.tcl. A table is its marker line
# "<!-- table: NAME -->", a header line, a separator line, then its rows (lines starting with "|").
# {first end} of the rows of table NAME in LINES (a list of lines): FIRST the index of its first row, END
# one past its last. An error when the table is missing or lacks its header and separator line.
proc tl::table_span {lines name} {
    set at [lsearch -exact $lines "<!-- table: $name -->"]
    if {$at < 0} { error "the specification has no table $name" }
    if {![string match "|*" [lindex $lines [expr {$at + 1}]]] || ![string match "|---*" [lindex $lines [expr {$at + 2}]]]} {
        error "table $name has no header and separator line"
    }
    set first [expr {$at + 3}]
    set end $first
    while {$end < [llength $lines] && [string index [string trim [lindex $lines $end]] 0] eq "|"} { incr end }
    return [list $first $end]
}
# TEXT with the rows of table NAME replaced by ROWS (a list of row lines; header and separator kept).
proc tl::set_table {text name rows} {
    set lines [split $text \n]
    lassign [table_span $lines $name] first end
    return [join [concat [lrange $lines 0 [expr {$first - 1}]] $rows [lrange $lines $end end]] \n]
}
# The first column of table NAME in TEXT, in its order (an empty list for an empty table).
proc tl::first_column {text name} {
    set lines [split $text \n]
    lassign [table_span $lines $name] first end
    return [lmap l [lrange $lines $first [expr {$end - 1}]] { string trim [lindex [split $l |] 1] }]
}
# TEXT of a specification with every row of table NAME removed (its header and separator line kept): the
# table is empty. An error when the table is missing or has no row to remove.
proc tl::table_emptied {text name} {
    lassign [table_span [split $text \n] $name] first end
    if {$end == $first} { error "table $name: no row removed" }
    return [set_table $text $name {}]
}
# The specification file PATH with table NAME emptied in place.
proc tl::empty_table {path name} { write_file $path [table_emptied [read_file $path] $name] }

# {start open close} of the first brace block of TEXT whose head matches RE at or after FROM: START where
# the match begins, OPEN and CLOSE the indices of its braces (nested braces counted). The tests' own
# reader of Liberty text, apart from the flow's Liberty readers.
proc tl::brace_block {text re {from 0}} {
    if {![regexp -indices -start $from -- $re $text m]} { error "no block matching $re after $from" }
    set open [string first "\{" $text [lindex $m 1]]
    if {$open < 0} { error "block $re has no opening brace" }
    set depth 0
    for {set k $open} {$k < [string length $text]} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [list [lindex $m 0] $open $k] } }
    }
    error "block $re not closed"
}

# ngspice through a memo, for a test file whose cases simulate the same decks again and again (the
# re-simulation of one extracted netlist judged against many edited copies of a Liberty file): puts a
# stand-in named ngspice first on PATH for this test process and every process it starts. Called as
# `ngspice -b DECK -o LOG` (the form flow/resim.tcl uses), the stand-in works out a key from the deck's
# text with each file it names on a .include or .lib line replaced by that file's text (so a copy of the
# same netlist in another build folder gives the same key), the .spiceinit beside the deck, the real
# ngspice's path and PDK_ROOT and PDK; the first run of a key runs the real ngspice and keeps its log
# and output (only when it exits 0); a later run of the same key gets that log and output, and no second
# simulation. ngspice is deterministic on one thread (the flow sets OMP_NUM_THREADS=1), so the figures
# are those a second run would give; any change to a deck, a netlist or a bench is a new key and a real
# run. Any other form of the command runs the real ngspice. Without ngspice on PATH no stand-in is put
# there, so a run fails as it would without the memo. Returns the memo's folder ("" when none).
# The log line of each case says nothing of hits; build/tests/<file>/ngspice_memo/runs.txt lists each
# call (hit or run) with its key.
proc tl::ngspice_memo {} {
    set real [lindex [auto_execok ngspice] 0]
    if {$real eq ""} { return "" }
    set d [scratch ngspice_memo]
    file mkdir [file join $d bin] [file join $d cache]
    set shim [file join $d bin ngspice]
    write_file $shim [string map [list @TCLSH@ [info nameofexecutable] @REAL@ [list $real] @CACHE@ [list [file join $d cache]] \
            @RUNS@ [list [file join $d runs.txt]]] {#!@TCLSH@
# Stand-in for ngspice written by tests/lib.tcl (tl::ngspice_memo): a memo of the real one's runs.
set real @REAL@
set cache @CACHE@
set runs @RUNS@
proc run_real {args} {
    set code [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    if {$code} {
        regsub {\n?child process exited abnormally$} $out {} out
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}]
    }
    return [list $code $out]
}
proc note {what key} {
    global runs
    set fh [open $runs a]; puts $fh "$what $key [pwd] $::argv"; close $fh
}
proc slurp {p} { set fh [open $p rb]; set t [read $fh]; close $fh; return $t }
if {[llength $argv] != 4 || [lindex $argv 0] ne "-b" || [lindex $argv 2] ne "-o"} {
    lassign [run_real $real {*}$argv] code out
    note pass-through -
    if {$out ne ""} { puts $out }
    exit $code
}
lassign $argv - deck - log
set text [slurp $deck]
set key "ngspice memo 1\nreal $real\nPDK_ROOT [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]\nPDK [expr {[info exists env(PDK)] ? $env(PDK) : ""}]\n"
# The deck's text with each file it names replaced by that file's text: the same deck on a copy of the
# same netlist in another folder is the same key.
set body {}; set files {}; set n 0
foreach line [split $text \n] {
    if {[regexp -nocase {^(\s*\.(?:include|inc|lib)\s+"?)([^"\s]+)(.*)$} $line -> pre f post]} {
        append files "file $n\n[expr {[file readable $f] ? [slurp $f] : "(not readable: $f)"}]\n"
        set line "${pre}(file $n)$post"
        incr n
    }
    lappend body $line
}
append key "deck\n[join $body \n]\n$files"
append key "spiceinit\n[expr {[file exists .spiceinit] ? [slurp .spiceinit] : "(none)"}]\n"
set tmp [file join $cache key.[pid]]
set fh [open $tmp wb]; puts -nonewline $fh $key; close $fh
set sum [lindex [exec sha256sum $tmp] 0]
file delete $tmp
set hit [file join $cache $sum]
if {[file exists $hit.log] && [file exists $hit.out]} {
    file copy -force $hit.log $log
    note hit $sum
    set out [slurp $hit.out]
    if {$out ne ""} { puts $out }
    exit 0
}
lassign [run_real $real -b $deck -o $log] code out
note run $sum
if {$code == 0 && [file exists $log]} {
    # The output first, then the log: a key is a hit only once both are whole (each renamed into place).
    foreach {ext src} [list out "" log $log] {
        set part [file join $cache $sum.$ext.[pid]]
        if {$ext eq "out"} { set fh [open $part wb]; puts -nonewline $fh $out; close $fh } else { file copy -force $src $part }
        file rename -force $part $hit.$ext
    }
}
if {$out ne ""} { puts $out }
exit $code
}]
    file attributes $shim -permissions 0755
    set ::env(PATH) "[file join $d bin]:$::env(PATH)"
    return $d
}

# The product's own run of gate GATE in this build (make's stage: flow/GATE.tcl on every cell of the
# specification's pins table; its verdict build/results/GATE.pass or .fail, its output
# build/logs/GATE.log), for cases that judge that run's verdict, reports or output: the tests judge the
# products of the run they belong to (as the function and char cases judge build/results). FILES: other
# files of the run (paths under build/) that must be there. Each of them, the verdict and the log must be
# no older than any of INPUTS (the run's inputs, such as each cell's GDS), else the run judged an earlier
# input: an error naming the file and the make target to run. Returns {build code output}: CODE 0 when
# the verdict is GATE.pass, 1 when it is GATE.fail. BUILD: another build folder (the tests of this
# procedure).
proc tl::stage_run {gate files inputs {build ""}} {
    if {$build eq ""} { set build $::tl::build }
    set pass [file join $build results $gate.pass]; set failed [file join $build results $gate.fail]
    if {[file exists $pass] == [file exists $failed]} {
        error "build/results holds [expr {[file exists $pass] ? "both $gate.pass and $gate.fail" : "no $gate.pass or $gate.fail"}]: the product's $gate stage has not run in this build (make $gate)"
    }
    set verdict [expr {[file exists $pass] ? $pass : $failed}]
    set newest 0; set from ""
    foreach f $inputs {
        if {![file exists $f]} { error "missing input of the $gate run: $f" }
        if {[file mtime $f] > $newest} { set newest [file mtime $f]; set from $f }
    }
    foreach f [concat [list $verdict [file join $build logs $gate.log]] [lmap p $files { file join $build $p }]] {
        if {![file exists $f]} { error "missing $f: the product's $gate stage has not run in this build (make $gate)" }
        if {[file mtime $f] < $newest} { error "$f is older than $from: the $gate run judged an earlier input (make $gate)" }
    }
    return [list $build [expr {$verdict eq $pass ? 0 : 1}] [read_file [file join $build logs $gate.log]]]
}
