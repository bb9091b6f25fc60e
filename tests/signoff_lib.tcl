# Helpers shared by the sign-off tests (test_drc, test_lvs, test_uniqueness, test_lef, test_portorder,
# test_layout, test_netlist, test_function).
# Every damaged copy is made in a scratch folder (tl::scratch) from a copy of the product; the gates run
# on that folder with -build, so the product's own results under build/results are never rewritten.
#   so::cells                 the cells of the spec's pins table; so::cell is the first of them
#   so::product EXT ?CELL?    build/cells/CELL/CELL.EXT (error when missing)
#   so::inputs ?CELL?         the inputs of CELL (default so::cell) in its CDL's *.PININFO order
#   so::build NAME ?EXTS?     scratch build folder holding copies of every cell's EXTS products
#   so::put DIR CELL EXT SRC  copies SRC to DIR/cells/CELL/CELL.EXT
#   so::damage ARGS           runs tests/cases/damage.py (error unless it made the damage)
#   so::step SCRIPT ARGS      runs tclsh flow/SCRIPT ARGS; returns {code output}
#   so::expect_fail PATTERN SCRIPT ARGS   the step must fail AND its VERDICT line must match PATTERN
#                             (so a copy fails for the planted reason, not for another one)
#   so::check_fail PATTERN CODE OUT ?GATE?   the same on a run's exit code and output; with GATE the
#                             VERDICT line must be that gate's
#   so::copy_expect_fail D PATTERN SCRIPT ARGS   a copy of the sources in D: its flow/SCRIPT, run with
#                             -root D ARGS, must fail with a VERDICT: fail line of its own gate (the
#                             script's name) whose reason matches PATTERN
#   so::expect_pass SCRIPT ARGS
#   so::with_env ENV SCRIPT ARGS   like so::step with environment changes: {NAME value ...}, value
#                             "-" unsets NAME
#   so::truncate SRC DST      the first half of SRC's bytes
#   so::bare_path             a folder holding only tclsh, for a PATH without python or klayout
#   so::nokit                 an empty folder named nokit, for PDK_ROOT
#   so::kit_case NAME REL EDIT   a folder standing in for the kit (for PDK_ROOT): every file of the
#                             kit linked, but REL (a path under ihp-sg13g2) copied and edited by EDIT (a
#                             lambda body on its text t, returning the new text; an error when the
#                             edit changes nothing)
#   so::kit_grid              the kit's manufacturing grid (its tech LEF's MANUFACTURINGGRID), read by
#                             the tests' own code: {TEXT DIGITS}, DIGITS the decimals it is written with
#   so::results_snapshot DIR  every file of a results folder: name -> {mtime size text}, to show that a
#                             run left the folder untouched
namespace eval so {
    variable cells [lmap r [spec::table pins] { dict get $r cell }]
    variable cell [lindex $cells 0]
    variable py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    variable tclsh [info nameofexecutable]
}

proc so::product {ext {cell ""}} {
    if {$cell eq ""} { set cell $so::cell }
    set f [file join $::tl::build cells $cell $cell.$ext]
    if {![file exists $f] || [file size $f] == 0} { error "missing product: $f (run the flow first)" }
    return $f
}

proc so::inputs {{cell ""}} {
    set info [regexp -inline -line {^\*\.PININFO .*$} [tl::read_file [product cdl $cell]]]
    set inputs [lmap {- p} [regexp -all -inline {(\S+):I} $info] { set p }]
    if {[llength $inputs] < 2} { error "fewer than two inputs in the PININFO line of [product cdl $cell]: $info" }
    return $inputs
}

proc so::put {dir cell ext src} {
    file mkdir [file join $dir cells $cell]
    file copy -force $src [file join $dir cells $cell $cell.$ext]
    return [file join $dir cells $cell $cell.$ext]
}

proc so::build {name {exts {gds cdl lef}}} {
    set d [tl::scratch $name]
    foreach c $so::cells { foreach e $exts { put $d $c $e [product $e $c] } }
    return $d
}

proc so::damage {args} {
    lassign [tl::run $so::py [file join $::tl::root tests cases damage.py] {*}$args] code out
    if {$code != 0} { error "damage.py $args: $out" }
    return $out
}

proc so::step {script args} {
    return [tl::run $so::tclsh [file join $::tl::root flow $script] {*}$args]
}

# {VERDICT TEXT} of a run's output (VERDICT none when it has no VERDICT line; of gate GATE when given).
proc so::verdict {out {gate ""}} {
    set g [expr {$gate eq "" ? {\S+} : [regsub -all {[^A-Za-z0-9_]} $gate {\\&}]}]
    if {![regexp -line "^VERDICT: (pass|fail) $g ?(.*)\$" $out -> v text]} { return [list none $out] }
    return [list $v $text]
}

proc so::check_fail {pattern code out {gate ""}} {
    lassign [verdict $out $gate] v text
    set which [expr {$gate eq "" ? "" : " $gate"}]
    if {$code == 0} { error "expected a failure, the gate passed: [string range $out end-600 end]" }
    if {$v ne "fail"} { error "exit $code without a 'VERDICT: fail$which' line: [string range $out end-600 end]" }
    if {![regexp -- $pattern $text]} { error "failed, but not for the expected reason /$pattern/: $text" }
    return $out
}

proc so::copy_expect_fail {d pattern script args} {
    lassign [tl::run $so::tclsh [file join $d flow $script] -root $d {*}$args] code out
    return [check_fail $pattern $code $out [file rootname $script]]
}

proc so::expect_fail {pattern script args} {
    lassign [step $script {*}$args] code out
    return [check_fail $pattern $code $out]
}

proc so::expect_pass {script args} {
    lassign [step $script {*}$args] code out
    lassign [verdict $out] v text
    if {$code != 0 || $v ne "pass"} { error "expected a pass, got exit $code: [string range $out end-800 end]" }
    return $out
}

proc so::with_env {envs script args} {
    set pre {}
    foreach {k v} $envs { if {$v eq "-"} { lappend pre -u $k } else { lappend pre $k=$v } }
    return [tl::run env {*}$pre $so::tclsh [file join $::tl::root flow $script] {*}$args]
}

proc so::truncate {src dst} {
    set fh [open $src rb]; set data [read $fh]; close $fh
    file mkdir [file dirname $dst]
    set fh [open $dst wb]; puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    return $dst
}

proc so::bare_path {} {
    set d [tl::scratch bare_path]
    file link -symbolic [file join $d tclsh] $so::tclsh
    return $d
}

proc so::nokit {} {
    return [tl::scratch nokit]
}

proc so::kit_case {name rel edit} {
    set d [tl::scratch kit_$name]
    set real [file join $::env(PDK_ROOT) ihp-sg13g2]
    set kit [file join $d ihp-sg13g2]
    # Along REL's path: each folder made, everything beside it linked.
    set from $real; set to $kit
    foreach part [file split $rel] {
        file mkdir $to
        foreach f [glob -nocomplain -directory $from -tails *] {
            if {$f ne $part} { file link -symbolic [file join $to $f] [file join $from $f] }
        }
        set from [file join $from $part]; set to [file join $to $part]
    }
    set t [tl::read_file $from]
    set t2 [apply [list t $edit] $t]
    if {$t2 eq $t} { error "kit_case $name: the edit of $rel changed nothing" }
    tl::write_file $to $t2
    return $d
}

proc so::kit_grid {} {
    set lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![regexp -line {^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;} [tl::read_file $lef] -> g]} { error "no MANUFACTURINGGRID in $lef" }
    return [list $g [string length [string trimright [lindex [split $g .] 1] 0]]]
}

proc so::results_snapshot {dir} {
    set snap {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] {
        dict set snap [file tail $f] [list [file mtime $f] [file size $f] [tl::read_file $f]]
    }
    return $snap
}

# The garbled-input cases every gate must fail, each a fault test. so::garbled_file: the product file
# EXT missing from the scratch copy, then cut to half its bytes (TRUNC: the pattern that failure must
# match). so::garbled_env: a PATH without python or klayout, and PDK_ROOT pointing to an empty folder
# named nokit. TAG names the scratch folders; ARGS go to the step after -build.
proc so::garbled_file {tag script ext trunc args} {
    set map [list @T $tag @S $script @E $ext @R [list $trunc] @A $args]
    fault "$script: the .$ext missing fails" [string map $map {
        set b [so::build @T_missing]
        file delete [file join $b cells $so::cell $so::cell.@E]
        so::expect_fail {missing file|empty file|missing product} @S -build $b @A
    }]
    fault "$script: the .$ext cut to half its bytes fails" [string map $map {
        set b [so::build @T_truncated]
        set f [file join $b cells $so::cell $so::cell.@E]
        so::truncate [so::product @E] $f
        so::expect_fail @R @S -build $b @A
    }]
}
proc so::garbled_env {tag script args} {
    set map [list @T $tag @S $script @A $args]
    fault "$script: no python or klayout on PATH fails" [string map $map {
        set b [so::build @T_nopath]
        lassign [so::with_env [list PATH [so::bare_path] PYTHON_EXE python3] @S -build $b @A] code out
        so::check_fail {not on PATH} $code $out
    }]
    fault "$script: PDK_ROOT pointing to a folder without the kit (nokit) fails" [string map $map {
        set b [so::build @T_nokit]
        lassign [so::with_env [list PDK_ROOT [so::nokit]] @S -build $b @A] code out
        so::check_fail {kit ihp-sg13g2 is not at .*nokit} $code $out
    }]
}
