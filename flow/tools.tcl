#!/usr/bin/env tclsh
# Checks every tool the flow uses and prints one row each: name | path | version.
# A tool counts as present when it is found on PATH (or, for $PYTHON_EXE, the klayout module imports;
# for tclsh, tcllib loads; for the kit and ORFS, their folders exist) and its version command answers.
# Exit status: 0 when every tool is present, 1 when any is missing (each missing one is named).
#   tclsh flow/tools.tcl ?-markdown?     -markdown prints the rows as a Markdown table (for the README)
set markdown [expr {"-markdown" in $argv}]

# Run a version command with a time guard and no stdin; returns {code output}.
proc probe {args} {
    set guard [auto_execok timeout]
    set cmd [expr {$guard ne "" ? [list {*}$guard 60 {*}$args] : $args}]
    set code [catch {exec -ignorestderr {*}$cmd < /dev/null 2>@1} out opts]
    if {$code == 0} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    return [list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 127}] $out]
}

# The first line of OUT that matches RE (its first group when it has one), or "".
proc pick {out re} {
    foreach line [split $out \n] {
        if {[regexp -- $re $line all g]} { return [string trim [expr {[info exists g] && $g ne "" ? $g : $all}]] }
        unset -nocomplain g
    }
    return ""
}

set rows {}
set missing {}
proc row {name path version} {
    global rows missing
    if {$path eq "" || $version eq ""} {
        lappend missing $name
        if {$path eq ""} { set path "(not found)" }
        if {$version eq ""} { set version "(no version answer)" }
    }
    lappend rows [list $name $path $version]
}

# name, version command arguments, regexp for the version in its output
set on_path {
    magic    {--version}           {^([0-9][0-9.]+)}
    netgen   {-batch quit}         {^Netgen ([0-9.]+)}
    xschem   {--version}           {XSCHEM V([0-9.]+)}
    ngspice  {--version}           {(ngspice-[0-9.]+)}
    klayout  {-v}                  {KLayout ([0-9.]+)}
    iverilog {-V}                  {Icarus Verilog version ([0-9.]+[^(]*\([a-z]+\))}
    vvp      {-V}                  {runtime version ([0-9.]+[^(]*\([a-z]+\))}
    openroad {-version}            {^([0-9A-Za-z.-]+)}
    sta      {-version}            {^([0-9.]+)}
    yosys    {-V}                  {(Yosys [0-9.]+\S*)}
    make     {--version}           {GNU Make ([0-9.]+)}
    patch    {--version}           {GNU patch ([0-9.]+)}
    git      {--version}           {git version ([0-9.]+)}
}
foreach {name vargs re} $on_path {
    set p [auto_execok $name]
    if {$p eq ""} { row $name "" ""; continue }
    lassign [probe {*}$p {*}$vargs] code out
    row $name [lindex $p 0] [pick $out $re]
}

# $PYTHON_EXE must import the klayout module (the kit's run_drc.py and run_lvs.py need it).
set py [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set pyp [auto_execok $py]
if {$pyp eq ""} {
    row "PYTHON_EXE klayout module" "" ""
} else {
    lassign [probe {*}$pyp -c "import klayout.db as db; print('klayout', db.__version__)"] code out
    row "PYTHON_EXE klayout module" [lindex $pyp 0] [expr {$code == 0 ? [pick $out {^klayout ([0-9.]+)}] : ""}]
}

# tclsh on PATH (the Makefile calls it by name) and tcllib inside it.
set tp [auto_execok tclsh]
if {$tp eq ""} {
    row "tclsh tcllib" "" ""
} else {
    set fh [open "|[list {*}$tp] 2>@1" r+]
    puts $fh {puts "[info patchlevel] tcllib [package require tcllib]"; exit}
    flush $fh
    set out [read $fh]
    catch {close $fh}
    row "tclsh tcllib" [lindex $tp 0] [pick $out {^([0-9.]+ tcllib [0-9.]+)}]
}

# The kit and ORFS are folders, not programs: present when their folders are there.
set kit [expr {[info exists env(PDK_ROOT)] ? [file join $env(PDK_ROOT) ihp-sg13g2] : ""}]
if {$kit ne "" && [file isdirectory [file join $kit libs.ref sg13g2_stdcell]]} {
    set version "no release line in CHANGELOG.md"
    catch {
        set fh [open [file join $kit CHANGELOG.md]]; set text [read $fh]; close $fh
        set v [pick $text {^## \[([^\]]+\][^\n]*)}]
        if {$v ne ""} { set version "CHANGELOG: [string map {\] ""} $v]" }
    }
    row "kit ihp-sg13g2" $kit $version
} else {
    row "kit ihp-sg13g2" "" ""
}
set orfs [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : ""}]
if {$orfs ne "" && [file isdirectory [file join $orfs platforms ihp-sg13g2]]} {
    row "ORFS (FLOW_HOME)" $orfs "no version file; platform ihp-sg13g2 present"
} else {
    row "ORFS (FLOW_HOME)" "" ""
}

if {$markdown} {
    puts "| tool | path | version |"
    puts "|---|---|---|"
    foreach r $rows { puts "| [join $r { | }] |" }
} else {
    foreach r $rows { puts [format "%-26s %-40s %s" {*}$r] }
}
if {[llength $missing]} {
    puts "MISSING: [join $missing {, }]"
    exit 1
}
puts "all [llength $rows] tools present"
exit 0
