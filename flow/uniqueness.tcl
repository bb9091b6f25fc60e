# Gate "uniqueness": a KLayout XOR (flow/xor.py) of Activ, GatPoly and Metal1 of each project cell
# against every cell of the kit's sg13g2_stdcell GDS, as drawn and flipped in x. A kit cell whose XOR
# is empty on all three layers in either orientation counts as equal to the project cell; the count of
# equal kit cells must not pass the specification's kit_equal_cells_max. The report names the closest
# kit cell (least XOR area summed over the three layers) and its XOR area.
# The set judged: every cell of the spec's pins table (an empty table fails) against every kit cell, in
# both orientations: with the kit's GDS, every MACRO of the kit's sg13g2_stdcell.lef must be among the
# cells compared, each as drawn (r0) and flipped (flipx); fewer fails.
#   tclsh flow/uniqueness.tcl ?-cell "C ..."? ?-build DIR? ?-scratch DIR? ?-kitgds FILE? ?-spec FILE?
#     -kitgds  the GDS to compare against (default: the kit's sg13g2_stdcell.gds)
#   -cell, -kitgds and -spec FILE (another specification than docs/spec.md) narrow the check: the verdict goes under -scratch DIR (or a -build other than the
#   repository's build/), never build/results; an unknown -cell name stops the run with exit 2.
# Reports: build/reports/uniqueness/C.txt (every kit cell and orientation, least XOR area first).
source [file join [file dirname [info script]] signoff.tcl]
namespace eval uniqueness {}

# From xor.py's lines: a dict with equal (kit cells equal in some orientation), closest {kitcell orient
# area}, rows (sorted, least area first) and kitcells (the count xor.py read).
proc uniqueness::tally {out} {
    set rows {}; set equal {}; set count ""
    foreach line [split $out \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            xor {
                if {[llength $w] != 9} { error "unparsed xor.py line: $line" }
                lassign $w - kc orient a g m ea eg em
                foreach v [list $a $g $m] { if {![string is double -strict $v]} { error "unparsed xor.py line: $line" } }
                lappend rows [list $kc $orient [expr {$a + $g + $m}] $a $g $m]
                if {$ea && $eg && $em && $kc ni $equal} { lappend equal $kc }
            }
            kitcells { set count [lindex $w 1] }
            "" {}
            default { error "unparsed xor.py line: $line" }
        }
    }
    set names [lsort -unique [lmap r $rows { lindex $r 0 }]]
    if {$count eq "" || $count != [llength $names] || ![llength $rows]} {
        error "xor.py output incomplete: [llength $rows] rows, kitcells '$count'"
    }
    # Each kit cell once in each orientation, no more and no less.
    set seen {}
    foreach r $rows { dict lappend seen [lindex $r 0] [lindex $r 1] }
    dict for {kc os} $seen {
        if {[lsort $os] ne {flipx r0}} { error "xor.py output: kit cell $kc compared in orientations {$os}, not once each in r0 and flipx" }
    }
    set rows [lsort -real -index 2 [lsort -index 0 $rows]]
    return [dict create equal $equal closest [lrange [lindex $rows 0] 0 2] rows $rows kitcells $count]
}

proc uniqueness::main {argv} {
    set o [gate::opts $argv {kitgds spec}]
    set cells [signoff::cells $o]
    if {[catch {spec::limit kit_equal_cells_max} max]} { gate::fail uniqueness $max }
    # The kit cells every project cell is compared with: with the kit's own GDS, every MACRO of the
    # kit's LEF (a fact of the kit, read from its files).
    set macros {}
    if {[dict exists $o kitgds]} {
        set kitgds [gate::require_file [dict get $o kitgds]]
    } else {
        set kitgds [signoff::kit_file libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds]
        set kitlef [signoff::kit_file libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
        set macros [lsort -unique [lmap {- m} [regexp -all -inline -line {^MACRO\s+(\S+)\s*$} [signoff::slurp $kitlef]] { set m }]]
        if {![llength $macros]} { gate::fail uniqueness "no MACRO in the kit's LEF $kitlef" }
    }
    set reports [gate::reports uniqueness]
    set bad {}; set notes {}
    foreach cell $cells {
        set out [signoff::pyrun xor.py [signoff::product $o $cell gds] $cell $kitgds]
        if {[catch {tally $out} t]} { gate::fail uniqueness "$cell: $t" }
        set compared [lsort -unique [lmap r [dict get $t rows] { lindex $r 0 }]]
        set missing [lmap m $macros { if {$m in $compared} continue; set m }]
        if {[llength $missing]} {
            gate::fail uniqueness "$cell: [llength $missing] of the kit LEF's [llength $macros] cells not compared: [join [lrange $missing 0 9] { }]"
        }
        lassign [dict get $t closest] kc orient area
        set fh [open [file join $reports $cell.txt] w]
        puts $fh "$cell against [dict get $t kitcells] cells of $kitgds (areas in um2)"
        puts $fh "equal kit cells: [llength [dict get $t equal]] [dict get $t equal] (limit kit_equal_cells_max $max)"
        puts $fh [format "%-28s %-6s %10s %10s %10s %10s" kitcell orient total activ gatpoly metal1]
        foreach r [dict get $t rows] { puts $fh [format "%-28s %-6s %10.4f %10.4f %10.4f %10.4f" {*}$r] }
        close $fh
        set n [llength [dict get $t equal]]
        set note "$cell: $n equal kit cell(s)[expr {$n ? " ([dict get $t equal])" : ""}], closest $kc ($orient) XOR area [format %.4f $area] um2"
        lappend notes $note
        if {$n > $max} { lappend bad "$note (limit kit_equal_cells_max $max)" }
    }
    if {[llength $bad]} { gate::fail uniqueness [join $bad "; "] }
    gate::pass uniqueness [join $notes "; "]
}

if {[info script] eq $::argv0} { uniqueness::main $argv }
