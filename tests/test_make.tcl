# The Makefile: steps in sign-off order, the runner last in `make test`, keep-going after a failed gate,
# non-zero exit when a gate or the runner failed, the runner's summary as the last line, stage times.
# Flow behaviour is run on a scratch copy (Makefile, flow/gate.tcl, spec.tcl, unmet.tcl, docs/spec.md)
# whose step scripts and tests/run.tcl are stand-ins written here; the real steps are not run.
set signoff {netlist layout lefcheck drc lvs pex function char views uniqueness kitcompare block}

# The environment without the caller's make state (this file may itself run under `make test`).
set clean_env {env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES}

# make in DIR; returns {exit_code stdout stderr}. make_in DIR ?-prefix CMD? ARGS: CMD (a list, such as
# {taskset -c 0,1}) runs make.
proc make_in {dir args} {
    set prefix {}
    if {[lindex $args 0] eq "-prefix"} { set prefix [lindex $args 1]; set args [lrange $args 2 end] }
    set err [file join [tl::scratch stderr] make.stderr]
    lassign [tl::run -stderr $err {*}$::clean_env {*}$prefix make --no-print-directory -C $dir {*}$args] status out
    return [list $status $out [tl::read_file $err]]
}

# The gates named by `tclsh flow/gate.tcl stage GATE ...` lines, in the order printed.
proc stage_order {text} {
    set order {}
    foreach l [split $text \n] {
        if {[regexp {flow/gate\.tcl stage (\S+)} $l -> g]} { lappend order $g }
    }
    return $order
}

proc check_order {text expected} {
    set got [stage_order $text]
    if {$got ne $expected} { fail "stages run in the order '$got', sign-off order is '$expected'" }
}

# The test target: the runner's stage comes after every other stage; only the unmet list and the
# summary follow it.
proc check_runner_last {text} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines {flow/gate\.tcl stage tests .*tests/run\.tcl}]
    if {$at < 0} { fail "make -n test does not run tests/run.tcl" }
    foreach l [lrange $lines [expr {$at + 1}] end] {
        if {[regexp {flow/gate\.tcl stage} $l]} { fail "a stage runs after the test runner: $l" }
    }
    if {[llength [stage_order [join [lrange $lines 0 $at] \n]]] < 2} { fail "no step runs before the test runner" }
}

# Scratch copy with stand-in steps; FAILING: {script how} with how = fail | crash | silent | missing | slow
# (passes after 3 s).
proc standin_copy {name failing {runner_exit 0}} {
    set d [tl::scratch $name]
    file mkdir $d/flow $d/docs $d/tests
    file copy $::tl::root/Makefile $d/
    foreach f {gate.tcl spec.tcl unmet.tcl} { file copy $::tl::root/flow/$f $d/flow/ }
    file copy $::tl::root/docs/spec.md $d/docs/
    foreach {script gate} {netlist netlist layout layout lefcheck lefcheck drc drc lvs lvs pex pex function function
                           char char liberty char verilog char views views uniqueness uniqueness
                           kitcompare kitcompare block block} {
        set body "source \[file join \[file dirname \[info script\]\] gate.tcl\]\ngate::opts \$argv\n"
        append body "puts {stand-in $script}\n"
        if {$script eq "kitcompare"} {
            append body "file mkdir \$gate::build/reports\n"
            append body "set fh \[open \$gate::build/reports/comparison.md w\]; puts \$fh {# stand-in comparison}; close \$fh\n"
        }
        set how [expr {[dict exists $failing $script] ? [dict get $failing $script] : "pass"}]
        switch $how {
            pass    { append body "gate::pass $gate {stand-in}\n" }
            slow    { append body "after 3000\ngate::pass $gate {stand-in, 3 s}\n" }
            fail    { append body "gate::fail $gate {stand-in failure}\n" }
            crash   { append body "error {stand-in crash}\n" }
            silent  { append body "exit 0\n" }
            missing { continue }
        }
        tl::write_file $d/flow/$script.tcl $body
    }
    tl::write_file $d/tests/run.tcl "puts {5 passed, 0 failed}\nexit $runner_exit\n"
    # The set-up stands in too: it would install packages and check every tool.
    tl::write_file $d/.ci/setup "echo {stand-in setup}\n"
    return $d
}

proc last_line {text} { return [lindex [split [string trimright $text \n] \n] end] }

proc result_of {d gate} {
    foreach v {pass fail} { if {[file exists $d/build/results/$gate.$v]} { return $v } }
    return none
}

gate "make -n lists the steps in sign-off order, then the report and the unmet list" {
    lassign [make_in $::tl::root -n] code out err
    if {$code != 0} { fail "make -n exited $code: $err" }
    check_order $out $::signoff
    set b [string first "stage block" $out]
    set r [string first "comparison.md" $out]
    set u [string first "flow/unmet.tcl" $out]
    if {$b < 0 || $r < $b || $u < $r} { fail "the report and the unmet list do not follow the block step" }
}

gate "make -n names every step script of docs/flow.md" {
    # Only the table of section "Steps, gates and results": the scripts that are steps.
    set flowdoc [tl::read_file $::tl::root/docs/flow.md]
    set at [string first "## Steps, gates and results" $flowdoc]
    if {$at < 0} { fail "docs/flow.md has no section 'Steps, gates and results'" }
    set flowdoc [string range $flowdoc $at end]
    if {[set next [string first "\n## " $flowdoc 4]] > 0} { set flowdoc [string range $flowdoc 0 $next] }
    lassign [make_in $::tl::root -n] code out err
    set named 0
    foreach s [lsort -unique [regexp -all -inline {flow/[a-z]+\.tcl} $flowdoc]] {
        incr named
        if {[string first $s $out] < 0} { fail "make -n does not run $s (named in docs/flow.md)" }
    }
    if {$named < 10} { fail "docs/flow.md names only $named step scripts: the table was not read" }
}

gate "make -n test runs every step, then the test runner last" {
    lassign [make_in $::tl::root -n test] code out err
    if {$code != 0} { fail "make -n test exited $code: $err" }
    check_order [join [lrange [split $out \n] 0 [lsearch -regexp [split $out \n] {stage tests }]] \n] \
        [concat $::signoff tests]
    check_runner_last $out
}

fault "the order check catches two steps swapped in the Makefile" {
    set d [tl::scratch swapped]
    set mk [tl::read_file $::tl::root/Makefile]
    set line [lindex [regexp -inline -line {^STAGES :=.*$} $mk] 0]
    if {[string first " drc lvs " $line] < 0} { fail "the Makefile's STAGES line was not found" }
    tl::write_file $d/Makefile [string map [list $line [string map {" drc lvs " " lvs drc "} $line]] $mk]
    lassign [make_in $d -n] code out err
    if {![catch {check_order $out $::signoff}]} { fail "steps swapped in a Makefile copy passed the order check" }
}

fault "the runner-last check catches a stage after the runner" {
    set text "tclsh flow/gate.tcl stage netlist flow/netlist.tcl\ntclsh flow/gate.tcl stage layout flow/layout.tcl\n"
    append text "tclsh flow/gate.tcl stage tests -by-exit tests/run.tcl\ntclsh flow/gate.tcl stage block flow/block.tcl\n"
    if {![catch {check_runner_last $text}]} { fail "a stage after the runner passed the check" }
    if {![catch {check_runner_last "tclsh flow/gate.tcl stage netlist flow/netlist.tcl\n"}]} {
        fail "a test target without the runner passed the check"
    }
}

gate "make test on stand-ins that all pass: exit 0, every gate passed, runner summary last" {
    set d [standin_copy allpass {}]
    lassign [make_in $d test] code out err
    if {$code != 0} { fail "make test exited $code with every stand-in passing:\n[string range $out end-1500 end]\n$err" }
    foreach g [concat $::signoff tests] {
        if {[result_of $d $g] ne "pass"} { fail "gate $g: [result_of $d $g], expected pass" }
    }
    if {[last_line $out] ne "5 passed, 0 failed"} { fail "last line is '[last_line $out]'" }
    if {[string first "unmet items:" $out] < 0} { fail "make test printed no unmet list" }
}

fault "make test keeps going after a failed gate and a crash, then exits non-zero" {
    set d [standin_copy keepgoing {drc fail lvs crash}]
    lassign [make_in $d test] code out err
    if {$code == 0} { fail "make test exited 0 with a failed drc and a crashed lvs" }
    foreach g [concat $::signoff tests] {
        set want [expr {$g in {drc lvs} ? "fail" : "pass"}]
        if {[result_of $d $g] ne $want} { fail "gate $g: [result_of $d $g], expected $want" }
    }
    if {[last_line $out] ne "5 passed, 0 failed"} { fail "last line is '[last_line $out]', not the runner's summary" }
    set times [tl::read_file $d/build/times.txt]
    foreach g [concat $::signoff tests] {
        if {![regexp -line "^$g \[0-9.\]+\$" $times]} { fail "build/times.txt has no time for $g:\n$times" }
    }
    set u [string first "unmet items:" $out]
    set s [string first "stage times" $out]
    if {$u < 0 || $s < 0} { fail "the unmet list or the stage times were not printed" }
    if {![regexp {cell\.mux2tg_1 \|[^\n]*gate drc did not pass} $out]} { fail "the unmet list does not name the failed drc" }
}

fault "make test exits non-zero when only the test runner fails" {
    set d [standin_copy runnerfails {} 1]
    lassign [make_in $d test] code out err
    if {$code == 0} { fail "make test exited 0 although tests/run.tcl exited 1" }
    if {[result_of $d tests] ne "fail"} { fail "gate tests: [result_of $d tests], expected fail" }
}

fault "a step that exits 0 without a result, or is missing, fails its gate" {
    set d [standin_copy silent {pex silent block missing}]
    lassign [make_in $d -k pex block] code out err
    if {$code == 0} { fail "make exited 0" }
    if {[result_of $d pex] ne "fail"} { fail "a silent pex step gave [result_of $d pex]" }
    if {[result_of $d block] ne "fail"} { fail "a missing block step gave [result_of $d block]" }
}

fault "a failed first script of a stage is not overwritten by a later pass" {
    set d [standin_copy charfirst {char fail}]
    lassign [make_in $d char] code out err
    if {$code == 0} { fail "make char exited 0 with flow/char.tcl failing" }
    if {[result_of $d char] ne "fail"} { fail "gate char: [result_of $d char] after flow/char.tcl failed" }
    if {[string first "stand-in liberty" $out] >= 0} { fail "flow/liberty.tcl ran after flow/char.tcl failed" }
}

fault "a stale pass from an earlier build does not survive a failed step" {
    set d [standin_copy stale {drc crash}]
    tl::write_file $d/build/results/drc.pass "from an earlier build\n"
    lassign [make_in $d drc] code out err
    if {$code == 0 || [result_of $d drc] ne "fail"} { fail "make drc: exit $code, result [result_of $d drc]" }
}

fault "make (all) exits non-zero when a gate fails and still prints the report and the unmet list" {
    set d [standin_copy allfail {views fail}]
    lassign [make_in $d] code out err
    if {$code == 0} { fail "make exited 0 with views failing" }
    if {[string first "# stand-in comparison" $out] < 0} { fail "the comparison report was not printed" }
    if {[string first "unmet items:" $out] < 0} { fail "the unmet list was not printed" }
}

# The cells of the specification's pins table, read from its text here (not through flow/spec.tcl).
proc pins_cells {} {
    set cells [tl::first_column [tl::read_file $::tl::root/docs/spec.md] pins]
    if {![llength $cells]} { fail "the pins table lists no cell" }
    return $cells
}

# A stand-in copy where an earlier full run left every gate passed, with its stage times.
proc passed_copy {name} {
    set d [standin_copy $name {}]
    foreach g [concat $::signoff tests] { tl::write_file $d/build/results/$g.pass "from the full run of $g\n" }
    tl::write_file $d/build/times.txt [join [lmap g $::signoff { list $g 1.0 }] \n]\n
    return $d
}

# Every file under DIR/build as a dict path -> content.
proc build_files {d} {
    set out {}
    foreach p [split [exec find $d/build -type f] \n] { if {$p ne ""} { dict set out $p [tl::read_file $p] } }
    return $out
}

fault "make drc CELL=doesnotexist is an error naming the known cells and leaves every result untouched" {
    set d [passed_copy unknowncell]
    set before [build_files $d]
    lassign [make_in $d drc CELL=doesnotexist] code out err
    if {$code == 0} { fail "make drc CELL=doesnotexist exited 0:\n$out" }
    if {![string match "*unknown cell*doesnotexist*" $out]} { fail "the message does not name the unknown cell:\n$out" }
    foreach c [pins_cells] { if {[string first $c $out] < 0} { fail "the message does not name the known cell $c:\n$out" } }
    if {[string first "no result written" $out] < 0} { fail "the message does not say that no result was written:\n$out" }
    if {[string first "stand-in drc" $out] >= 0} { fail "the drc step ran for an unknown cell" }
    set after [build_files $d]
    foreach {p text} $before {
        if {![dict exists $after $p]} { fail "$p was removed" }
        if {[dict get $after $p] ne $text} { fail "$p changed:\n[dict get $after $p]" }
    }
    foreach p [dict keys $after] { if {![dict exists $before $p]} { fail "$p was written" } }
    # The unmet list then blames nothing for it: no row is not met through a gate.
    lassign [tl::run [info nameofexecutable] $d/flow/unmet.tcl -root $d] ucode uout
    if {$ucode != 0} { fail "flow/unmet.tcl exited $ucode:\n$uout" }
    foreach l [split $uout \n] {
        if {[string match "* | not met | *gate *" $l] || [string match "*doesnotexist*" $l]} { fail "the unmet list blames a row: $l" }
    }
}

gate "make drc CELL=<a cell of the spec> writes its verdict under build/cell/CELL/results, never build/results" {
    set cell [lindex [pins_cells] 0]
    set d [passed_copy onecell]
    set before [build_files $d]
    lassign [make_in $d drc CELL=$cell] code out err
    if {$code != 0} { fail "make drc CELL=$cell exited $code:\n$out\n$err" }
    if {![file exists $d/build/cell/$cell/results/drc.pass]} { fail "no verdict under build/cell/$cell/results:\n$out" }
    foreach p [list $d/build/results/drc.pass $d/build/times.txt] {
        if {[tl::read_file $p] ne [dict get $before $p]} { fail "$p changed by a run on one cell" }
    }
    if {[file exists $d/build/results/drc.fail]} { fail "build/results/drc.fail written by a run on one cell" }
}

fault "make drc CELL=doesnotexist leaves a failed result untouched too" {
    set d [passed_copy unknowncellfail]
    file delete $d/build/results/drc.pass
    tl::write_file $d/build/results/drc.fail "from the full run: a planted failure\n"
    lassign [make_in $d drc CELL=doesnotexist] code out err
    if {$code == 0} { fail "make drc CELL=doesnotexist exited 0" }
    if {[tl::read_file $d/build/results/drc.fail] ne "from the full run: a planted failure\n" || [file exists $d/build/results/drc.pass]} {
        fail "the earlier drc result changed"
    }
}

gate "make writes make's wall time as not a CI figure; make test writes the CI figure; both remove an earlier test run's results" {
    set d [standin_copy wall {}]
    tl::write_file $d/build/results/tests.pass "from an earlier make test\n"
    tl::write_file $d/build/tests/misses.txt "test_x: planted -- from an earlier make test\n"
    lassign [make_in $d] code out err
    if {$code != 0} { fail "make exited $code:\n$out\n$err" }
    foreach p {build/results/tests.pass build/tests/misses.txt} { if {[file exists $d/$p]} { fail "$p from an earlier test run survived make" } }
    set w [tl::read_file $d/build/wall_time.txt]
    foreach re {{^target all$} {^seconds [0-9]+$} {^cores [0-9]+$} {^jobs \S+$} {^commit \S+$} {^date \S+$}} {
        if {![regexp -line $re $w]} { fail "build/wall_time.txt after make has no line matching $re:\n$w" }
    }
    if {![regexp {ci\.wall_time \|[^\n]*\| not run in this build \(make test runs it\) \|[^\n]*ran `make all`} $out]} {
        fail "the unmet list does not show make's figure as not run in this build:\n[string range $out end-3000 end]"
    }
    lassign [make_in $d test] code out err
    if {$code != 0} { fail "make test exited $code:\n$out\n$err" }
    if {![regexp -line {^target test$} [tl::read_file $d/build/wall_time.txt]]} { fail "make test did not write its figure" }
    if {![regexp {ci\.wall_time \|[^\n]*\| met \|[^\n]*this build: make test took} $out]} {
        fail "the unmet list does not show make test's figure as met:\n[string range $out end-3000 end]"
    }
    # Under taskset on two cores the figure says 2 cores.
    if {[auto_execok taskset] eq ""} { fail "taskset is not on PATH" }
    lassign [make_in $d -prefix {taskset -c 0,1} test] code out err
    if {$code != 0} { fail "taskset -c 0,1 make test exited $code:\n$out\n$err" }
    if {![regexp -line {^cores 2$} [tl::read_file $d/build/wall_time.txt]]} { fail "under taskset -c 0,1 the figure does not say 2 cores:\n[tl::read_file $d/build/wall_time.txt]" }
}

gate "the README names every target of the Makefile, the comparison's place, the kit's layer files and the run's figures" {
    set readme [tl::read_file $::tl::root/README.md]
    set mk [tl::read_file $::tl::root/Makefile]
    if {![regexp -line {^\.PHONY:(.*)$} $mk -> phony]} { fail "the Makefile has no .PHONY line" }
    set phony [string map [list {$(STAGES)} ""] $phony]
    foreach t $phony {
        if {$t in {all tests}} continue
        if {[string first "`make $t" $readme] < 0} { fail "the README does not name `make $t`" }
    }
    if {[string first "`make STEP CELL=name`" $readme] < 0 || [string first "build/cell/name/results" $readme] < 0} {
        fail "the README does not say where make STEP CELL=name writes its verdict"
    }
    foreach p {build/reports/comparison.md docs/comparison.md build/wall_time.txt build/times.txt} {
        if {[string first $p $readme] < 0} { fail "the README does not name $p" }
    }
    set kitfiles [regexp -all -inline {\$PDK_ROOT/ihp-sg13g2/\S+\.ly[pt]} $readme]
    if {[llength $kitfiles] < 2} { fail "the README names no kit technology and layer properties file" }
    foreach f $kitfiles {
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] [string trimright $f "`"]]
        if {![file isfile $path]} { fail "the README names $f, which is not in the kit" }
    }
    foreach kind {{gate  pass} {gate  fail} {fault pass} {fault fail}} {
        if {[string first "`$kind`" $readme] < 0} { fail "the README does not say what a `$kind` line means" }
    }
    # One row each for make, for CI (make test after the set-up) and for CI on 2 cores: | command | commit |
    # cores | wall time | build/ afterwards |, the commit a hash of this repository.
    foreach cmd {{`make`} {`bash .ci/run`} {`taskset -c 0,1 bash .ci/run`}} {
        if {![regexp -line "^\\| [string map {. \\.} $cmd]\[^|\]* \\| (\[0-9a-f\]{7,}) \\| \[0-9\]+ \[^|\]*\\| \[0-9\]+ s \\(\[0-9.\]+ min\\)\[^|\]*\\| \[0-9.\]+ \[KMG\]B \\|\$" $readme -> commit]} {
            fail "the README gives no commit, cores, wall time and disk figure for $cmd"
        }
        if {[catch {exec git -C $::tl::root cat-file -t $commit} kind] || $kind ne "commit"} { fail "the README's $cmd row names $commit, not a commit of this repository" }
    }
}

# .ci/run on a stand-in copy: its time guard and its verdict on the whole CI come from the copy's limit
# ci_wall_time_max_min. LIMIT: the value written into the copy's limits table ("" removes the row).
proc ci_copy {name failing limit} {
    set d [standin_copy $name $failing]
    file copy $::tl::root/.ci/run $d/.ci/run
    set text [tl::read_file $d/docs/spec.md]
    if {![regexp -line {^\| ci_wall_time_max_min \| [0-9.]+ \|.*$} $text row]} { fail "docs/spec.md has no limit ci_wall_time_max_min" }
    set new [expr {$limit eq "" ? "" : [regsub {^\| ci_wall_time_max_min \| [0-9.]+ \|} $row "| ci_wall_time_max_min | $limit |"]}]
    set text [string map [list "$row\n" [expr {$new eq "" ? "" : "$new\n"}]] $text]
    tl::write_file $d/docs/spec.md $text
    return $d
}
# .ci/run on D, stdout and stderr together; ENV: VAR=value words put before it. Returns {exit_code output}.
proc ci_run {d args} { return [tl::run {*}$::clean_env {*}$args bash $d/.ci/run] }

gate ".ci/run: within the limit it passes and prints the whole CI's figure against the limit" {
    set d [ci_copy ci_inside {} 60]
    lassign [ci_run $d] code out
    if {$code != 0} { fail "limit 60 min, stand-ins that pass at once: exit $code:\n[string range $out end-1500 end]" }
    if {![regexp {whole CI took [0-9]+ s on [0-9]+ cores \(limit ci_wall_time_max_min: 60 min = 3600 s\)} $out]} { fail "no figure against the limit:\n[string range $out end-1500 end]" }
}

fault ".ci/run: past the limit, by the guard or by the whole run, it fails; without the limit it stops" {
    # 3 s: 0.05 min. The stand-in set-up (an echo) leaves the guard 2 or 3 s of it, and make test, with a
    # block step of 3 s after the other steps, cannot finish within the guard: only the guard can stop it.
    set d [ci_copy ci_guard {block slow} 0.05]
    lassign [ci_run $d] code out
    if {$code == 0} { fail "limit 3 s, a step of 3 s after the others: .ci/run passed" }
    if {![string match "*make test did not finish within*" $out]} { fail "the guard's reason is not given:\n[string range $out end-1500 end]" }
    # 1 s: 0.02 min, the least value of two decimals whose seconds are a whole one.
    set d [ci_copy ci_whole {block slow} 0.02]
    lassign [ci_run $d CI_TEST_TIMEOUT=60] code out
    if {$code == 0} { fail "limit 1 s, a run of 3 s under a guard of 60 s: .ci/run passed" }
    if {![string match "*over the limit ci_wall_time_max_min*" $out]} { fail "the whole run over the limit is not named:\n[string range $out end-1500 end]" }
    set d [ci_copy ci_nolimit {} ""]
    lassign [ci_run $d] code out
    if {$code == 0} { fail "without the limit .ci/run passed" }
    if {![string match "*cannot read the limit ci_wall_time_max_min*" $out]} { fail "the missing limit is not named:\n[string range $out end-1500 end]" }
}
