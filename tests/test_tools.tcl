# flow/tools.tcl: passes on this machine's tools, fails when any one tool is missing or does not answer.
# A missing tool is made with a scratch PATH folder: symlinks to every program on PATH but the one left out.
set tools_script [file join $::tl::root flow tools.tcl]

# A PATH folder with links to every program of the current PATH except those named in LEAVE_OUT;
# REPLACE maps a name to another program to link instead.
proc scratch_path {name leave_out {replace {}}} {
    set d [file join [tl::scratch $name] bin]
    file mkdir $d
    foreach dir [split $::env(PATH) :] {
        if {$dir eq "" || ![file isdirectory $dir]} continue
        foreach p [glob -nocomplain -directory $dir -types {f l} *] {
            set n [file tail $p]
            if {$n in $leave_out || [file exists $d/$n] || ![file executable $p]} continue
            if {[dict exists $replace $n]} { set p [dict get $replace $n] }
            file link -symbolic $d/$n $p
        }
    }
    return $d
}

proc run_tools {env_changes} {
    set cmd [list env {*}$env_changes [info nameofexecutable] $::tools_script]
    return [tl::run {*}$cmd]
}

gate "tools.tcl finds every tool on this machine" {
    lassign [run_tools {}] code out
    if {$code != 0} { fail "flow/tools.tcl exited $code:\n$out" }
    foreach n {magic netgen xschem ngspice klayout iverilog vvp openroad sta yosys make patch git} {
        if {![regexp -line "^$n +/\\S+ +\\S" $out]} { fail "no row with a path and a version for $n:\n$out" }
    }
    foreach n {"PYTHON_EXE klayout module" "tclsh tcllib" "kit ihp-sg13g2"} {
        if {[string first $n $out] < 0} { fail "no row for $n" }
    }
}

fault "tools.tcl fails when netgen is missing from PATH (every other tool present)" {
    set bin [scratch_path no_netgen {netgen}]
    lassign [run_tools [list PATH=$bin]] code out
    if {$code == 0} { fail "flow/tools.tcl passed without netgen:\n$out" }
    if {![regexp -line {^MISSING: netgen$} $out]} { fail "netgen is not named as the one missing tool:\n$out" }
}

fault "tools.tcl fails when sta is present but gives no version" {
    set bin [scratch_path mute_sta {} [list sta [auto_execok true]]]
    lassign [run_tools [list PATH=$bin]] code out
    if {$code == 0} { fail "flow/tools.tcl passed with a mute sta:\n$out" }
    if {![regexp -line {^MISSING: sta$} $out]} { fail "sta is not named as the one missing tool:\n$out" }
}

fault "tools.tcl fails when PYTHON_EXE cannot import the klayout module" {
    lassign [run_tools [list PYTHON_EXE=[auto_execok false]]] code out
    if {$code == 0} { fail "flow/tools.tcl passed with a python that imports nothing:\n$out" }
    if {[string first "MISSING: PYTHON_EXE klayout module" $out] < 0} { fail "the klayout module is not named:\n$out" }
}

fault "tools.tcl fails when the kit folder is missing (PDK_ROOT holds only nokit)" {
    set d [tl::scratch nokit]
    file mkdir $d/nokit
    lassign [run_tools [list PDK_ROOT=$d]] code out
    if {$code == 0} { fail "flow/tools.tcl passed without the kit:\n$out" }
    if {[string first "MISSING: kit ihp-sg13g2" $out] < 0} { fail "the kit is not named:\n$out" }
}
