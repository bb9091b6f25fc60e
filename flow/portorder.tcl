# Gate "portorder" (also run as a part of flow/lvs.tcl): for each cell, the pin order of every view
# equals the order of the specification's pins table:
#   build/cells/C/C.cdl       the .subckt line (all ports)
#   build/cells/C/C.lef       the PIN order of MACRO C (all ports)
#   lib/etchmux_stdcell_*.lib one file per spec corner (the kit's Liberty name with the library's name):
#                             pin/pg_pin groups of cell C
#   lib/etchmux_stdcell.v     the port list of module C
# The Liberty and Verilog may leave out the supply pins (the LEF pins with USE POWER or GROUND), as the
# kit's own views do; every other port must be there, in the spec's order. A missing file fails.
# The set judged: every cell of the spec's pins table times its views (.subckt, LEF, one Liberty per
# corner of the corners table, Verilog); an empty pins or corners table fails, and so does a run that
# compared fewer views than that.
#   tclsh flow/portorder.tcl ?-cell "C ..."? ?-root DIR? ?-build DIR? ?-scratch DIR? ?-lib DIR? ?-spec FILE?
#   -cell, -lib and -spec FILE (another specification than docs/spec.md) narrow the check: the verdict goes under -scratch DIR (or a -build other than the
#   repository's build/), never build/results; an unknown -cell name stops the run with exit 2.
source [file join [file dirname [info script]] signoff.tcl]
namespace eval portorder {}

proc portorder::subckt_ports {text cell} {
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+(\\S+)(.*)\$" $line -> name rest] && $name eq $cell} {
            return [lmap w $rest { if {[string match *=* $w]} continue; set w }]
        }
    }
    error "no .subckt $cell line"
}

# Names of the pin groups directly inside the Liberty group cell(CELL) in file order, then those of its
# pg_pin groups in file order (where the supply groups sit among the pins carries no meaning).
proc portorder::liberty_pins {text cell} {
    set head {(?:^|[\s;{}])cell\s*\(\s*"?}
    append head [string map {. \\.} $cell] {"?\s*\)\s*\{}
    if {![regexp -indices $head $text m]} { error "no cell ($cell) group" }
    set group {\A(pg_)?pin\s*\(\s*"?([A-Za-z0-9_\[\]]+)"?\s*\)\s*\{}
    set open "\{"; set close "\}"
    set depth 0; set pins {}; set pg {}
    set len [string length $text]
    for {set i [lindex $m 1]} {$i < $len} {incr i} {
        set ch [string index $text $i]
        if {$ch eq $open} { incr depth; continue }
        if {$ch eq $close} { incr depth -1; if {$depth == 0} { return [concat $pins $pg] }; continue }
        if {$depth == 1 && $ch in {p P}
            && [regexp $group [string range $text $i [expr {$i + 80}]] -> kind name]} {
            # A word that only ends in "pin" (related_pin) is no group: it must follow a separator.
            set before [string index $text [expr {$i - 1}]]
            if {[string is space $before] || $before in [list ";" $open $close]} {
                if {$kind eq ""} { lappend pins $name } else { lappend pg $name }
            }
        }
    }
    error "cell ($cell) group is not closed"
}

proc portorder::verilog_ports {text cell} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    if {![regexp "(?:^|\\s)module\\s+[string map {. \\.} $cell]\\s*\\((\[^)\]*)\\)\\s*;" $text -> list]} {
        error "no 'module $cell (...);' header"
    }
    if {[string first ` $list] >= 0} { error "a compiler directive inside the port list of $cell" }
    set ports {}
    foreach item [split $list ,] {
        set words [regexp -all -inline {[A-Za-z_][A-Za-z0-9_$]*} $item]
        if {![llength $words]} { error "an empty item in the port list of $cell" }
        lappend ports [lindex $words end]
    }
    return $ports
}

proc portorder::from_file {parser path cell} { return [$parser [signoff::slurp $path] $cell] }

# GOT equals the spec's ports WANT, except that the pins in OPTIONAL (supplies) may be absent.
proc portorder::compare {got want {optional {}}} {
    set expect [lmap p $want { if {$p in $optional && $p ni $got} continue; set p }]
    if {$got ne $expect} { error "lists {$got}, the spec's order is {$want}" }
}

proc portorder::main {argv} {
    set o [gate::opts $argv {lib spec}]
    set cells [signoff::cells $o]
    set lib [expr {[dict exists $o lib] ? [dict get $o lib] : [file join [dict get $o root] lib]}]
    set libs {}
    foreach corner [gate::corners] {
        if {[catch {spec::value corners $corner kit_liberty} name]} { gate::fail portorder $name }
        lappend libs [file join $lib [string map {sg13g2_stdcell etchmux_stdcell} $name]]
    }
    set verilog [file join $lib etchmux_stdcell.v]
    set bad {}; set ok {}
    foreach cell $cells {
        set want [signoff::ports $cell]
        set checks [list "$cell.cdl .subckt" [list from_file subckt_ports [file join [dict get $o build] cells $cell $cell.cdl] $cell] {}]
        if {[catch {signoff::lef_macro [file join [dict get $o build] cells $cell $cell.lef] $cell} lef]} {
            lappend bad "$cell.lef: $lef; the Liberty and Verilog were not compared (their supply pins are known from the LEF)"
        } else {
            lappend checks "$cell.lef PIN order" [list dict get $lef pins] {}
            set supplies [lmap p [dict get $lef pins] {
                if {[dict get $lef pin,$p use] in {POWER GROUND}} { set p } else continue }]
            foreach f $libs { lappend checks "[file tail $f] cell $cell" [list from_file liberty_pins $f $cell] $supplies }
            lappend checks "[file tail $verilog] module $cell" [list from_file verilog_ports $verilog $cell] $supplies
        }
        foreach {what cmd optional} $checks {
            if {[catch {compare [{*}$cmd] $want $optional} msg]} {
                lappend bad "$what: $msg"
            } else {
                lappend ok $what
            }
        }
    }
    if {[llength $bad]} { gate::fail portorder [join $bad "; "] }
    gate::pass portorder "port order equal in: [join $ok {, }]"
}

if {[info script] eq $::argv0} { portorder::main $argv }
