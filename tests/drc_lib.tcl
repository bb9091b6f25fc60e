# Helpers shared by the drc gate's tests (tests/test_drc.tcl, tests/test_drc_at_rule.tcl): the flow's
# drc.tcl and the sign-off helpers sourced, the tests' own readers of a run's summary, report and array
# lines, the rule values, and a copy of the specification naming damaged copies beside the cells.
# Rule values (M1.b, the grid) are read from the kit's DRC rule table by tests/cases/damage.py.
source [file join $::tl::root tests signoff_lib.tcl]
source [file join $::tl::root flow drc.tcl]

# Items per part from a drc summary.txt: dict name -> count.
proc drc_counts {summary} {
    set d {}
    foreach line [split [tl::read_file $summary] \n] {
        if {[regexp {^(\S+)\s+(\d+)} $line -> name n]} { dict set d $name $n }
    }
    return $d
}
# The rule names of the items a .lyrdb report lists under CELL (the tests' own reader of the report).
proc drc_rules_of {lyrdb cell} {
    set rules {}
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} [tl::read_file $lyrdb]] {
        if {[regexp {<category>'?([^<']*)'?</category>} $item -> cat] && [regexp {<cell>([^<:]*)} $item -> c] && $c eq $cell} {
            lappend rules $cat
        }
    }
    return [lsort -unique $rules]
}
# The cells placed along row 0 of CELL's abutment array, from abut.py's output kept in abut.txt.
proc array_row {b cell} {
    set t [tl::read_file [file join $b reports drc abut.txt]]
    if {![regexp -line "^array $cell (.*)\$" $t -> seq]} { error "no array line for $cell in abut.txt" }
    return $seq
}

# M1.b and the grid, from the kit's rule table (damage.py info reads them; the cell's gap is not used).
set info [so::damage info [so::product gds] $so::cell]
regexp {M1_b (\S+)} $info -> m1b
regexp {grid (\S+)} $info -> grid

# A copy of the specification (DIR/spec.md) whose pins table also names each NEW of PAIRS (a list
# NEW SOURCE ...), with the ports and function of the cell SOURCE: the gate only judges cells its
# specification names, and these are the damaged copies judged beside the intact cells.
proc spec_naming {dir pairs} {
    set lines [split [tl::read_file [file join $::tl::root docs spec.md]] \n]
    lassign [tl::table_span $lines pins] first end
    set rows {}
    foreach {n src} $pairs {
        set i [lsearch -regexp [lrange $lines $first [expr {$end - 1}]] "^\\| $src \\|"]
        if {$i < 0} { error "no pins row of $src in docs/spec.md" }
        lappend rows [string map [list "| $src |" "| $n |"] [lindex $lines [expr {$first + $i}]]]
    }
    set lines [linsert $lines $end {*}$rows]
    tl::write_file [file join $dir spec.md] [join $lines \n]
    return [file join $dir spec.md]
}
