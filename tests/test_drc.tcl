# The drc gate (flow/drc.tcl): the kit's run_drc.py on every cell alone and on its abutment array.
# Three DRC runs (each 15-30 s): the product; one batch holding the intact cell and two damaged copies
# (told apart by cell name in the report, named beside the cell in a copy of the specification given
# with -spec); the copy whose gap sits exactly at the rule, alone, in the cell's place.
# Rule values (M1.b, the grid) are read from the kit's DRC rule table by tests/cases/damage.py.
source [file join $::tl::root tests signoff_lib.tcl]

# Items per part from a drc summary.txt: dict name -> count.
proc drc_counts {summary} {
    set d {}
    foreach line [split [tl::read_file $summary] \n] {
        if {[regexp {^(\S+)\s+(\d+)} $line -> name n]} { dict set d $name $n }
    }
    return $d
}

# The DRC on a scratch copy of the product, run once and shared by the cases that read its report or
# output (a proc, so that no case depends on another having run first): {build code output}.
set ::drc_product_run ""
proc drc_product_run {} {
    if {$::drc_product_run eq ""} {
        set b [so::build drc_product gds]
        set ::drc_product_run [list $b {*}[so::step drc.tcl -build $b]]
    }
    return $::drc_product_run
}
proc drc_product_report {} { return [lindex [glob [file join [lindex [drc_product_run] 0] reports drc run *.lyrdb]] 0] }

gate "drc: every project cell alone and in its abutment array has no error in the kit's DRC" {
    lassign [drc_product_run] b code out
    lassign [so::verdict $out] v text
    if {$code != 0 || $v ne "pass"} { fail "exit $code: [string range $out end-800 end]" }
    set counts [drc_counts [file join $b reports drc summary.txt]]
    foreach c $so::cells {
        foreach part [list $c abut_$c] {
            if {![dict exists $counts $part] || [dict get $counts $part] != 0} { fail "$part not listed with 0 errors: $counts" }
        }
    }
    if {![regexp "on [expr {2 * [llength $so::cells]}] parts\$" $text]} { fail "the verdict does not name 2 parts a cell: $text" }
}

gate "drc: the DRC run prints when it starts and when it ends (progress)" {
    set out [lindex [drc_product_run] 2]
    if {![regexp -line {^drc: kit DRC \(run_drc\.py, no density\) on \d+ parts .*: started at \d\d:\d\d:\d\d$} $out]
        || ![regexp -line {^drc: kit DRC .*: ended at \d\d:\d\d:\d\d after \d+ s, exit code 0$} $out]} {
        fail "no start and end lines: $out"
    }
}

# The closest facing Metal1 gap of the cell brought to one grid step below M1.b, and exactly to M1.b.
set info [so::damage info [so::product gds] $so::cell]
regexp {M1_b (\S+)} $info -> m1b
regexp {grid (\S+)} $info -> grid
set below ${so::cell}_gap_below
set at ${so::cell}_gap_at

# A copy of the specification (DIR/spec.md) whose pins table also names NAMES, each with the ports and
# function of so::cell: the gate only judges cells its specification names, and these are the damaged
# copies judged beside the intact cell.
proc spec_naming {dir names} {
    set lines [split [tl::read_file [file join $::tl::root docs spec.md]] \n]
    set i [lsearch -regexp $lines "^\\| $so::cell \\|"]
    if {$i < 0} { error "no pins row of $so::cell in docs/spec.md" }
    set row [lindex $lines $i]
    foreach n [lreverse $names] { set lines [linsert $lines [expr {$i + 1}] [string map [list "| $so::cell |" "| $n |"] $row]] }
    tl::write_file [file join $dir spec.md] [join $lines \n]
    return [file join $dir spec.md]
}

# The batch: the intact cell, the copy one grid step below M1.b and the copy at M1.b, in one DRC run
# on a specification naming the three (run once, shared like the product's run): {build code output}.
set ::drc_batch_run ""
proc drc_batch_run {} {
    if {$::drc_batch_run eq ""} {
        set b [so::build drc_batch gds]
        so::damage m1gap [so::product gds] [file join $b below.gds] $so::cell $::below [expr {$::m1b - $::grid}]
        so::damage m1gap [so::product gds] [file join $b at.gds] $so::cell $::at $::m1b
        so::put $b $::below gds [file join $b below.gds]
        so::put $b $::at gds [file join $b at.gds]
        set spec [spec_naming $b [list $::below $::at]]
        set ::drc_batch_run [list $b {*}[so::step drc.tcl -build $b -spec $spec]]
    }
    return $::drc_batch_run
}
proc drc_batch_report {} { return [lindex [glob [file join [lindex [drc_batch_run] 0] reports drc run *.lyrdb]] 0] }

fault "damage.spacing: drc: M1.b one grid step below the rule, beside an intact cell and a cell at the rule: only it fails" {
    lassign [drc_batch_run] b code out
    so::check_fail {DRC errors.*M1\.b} $code $out
    set counts [drc_counts [file join $b reports drc summary.txt]]
    if {[dict get $counts $below] < 1} { fail "the cell with the gap below the rule has no error: $counts" }
    foreach ok [list $so::cell abut_$so::cell $at abut_$at] {
        if {[dict get $counts $ok] != 0} { fail "$ok has errors though it is not damaged or sits at the rule: $counts" }
    }
}

fault "drc: M1.b exactly at the rule passes the gate alone (the copy in the cell's place)" {
    set b [tl::scratch drc_at]
    so::damage m1gap [so::product gds] [file join $b at.gds] $so::cell $so::cell $m1b
    so::put $b $so::cell gds [file join $b at.gds]
    so::expect_pass drc.tcl -build $b -cell $so::cell
}

# The judge alone, on reports from the runs above: a report with drc_errors_max items passes, one with
# one item more fails (the batch report has four items, one per orientation of the damaged cell).
proc n_item_report {src dst n} {
    set t [tl::read_file $src]
    set a [string first <items> $t]
    set end $a
    for {set i 0} {$i < $n} {incr i} {
        set end [string first </item> $t [expr {$end + 1}]]
        if {$end < 0} { error "fewer than $n items in $src" }
    }
    set keep [expr {$n ? $end + 6 : $a + 6}]
    tl::write_file $dst "[string range $t 0 $keep]\n [string range $t [string last </items> $t] end]"
    return $dst
}

fault "drc: a report with drc_errors_max items passes, one with an item more fails" {
    set d [tl::scratch drc_judge]
    set max [expr {int([spec::limit drc_errors_max])}]
    so::expect_pass drc.tcl -build $d -lyrdb [n_item_report [drc_batch_report] [file join $d at.lyrdb] $max]
    set over [n_item_report [drc_batch_report] [file join $d over.lyrdb] [expr {$max + 1}]]
    so::expect_fail "^[expr {$max + 1}] DRC errors" drc.tcl -build $d -lyrdb $over
    so::expect_pass drc.tcl -build $d -lyrdb [drc_product_report]
}

fault "drc: a report cut in half fails" {
    set d [tl::scratch drc_cut]
    so::expect_fail {truncated|does not end} drc.tcl -build $d -lyrdb [so::truncate [drc_batch_report] [file join $d cut.lyrdb]]
}

fault "drc: a missing report fails" {
    set d [tl::scratch drc_noreport]
    so::expect_fail {missing report} drc.tcl -build $d -lyrdb [file join $d none.lyrdb]
}

fault "drc: a report item without a cell fails" {
    set d [tl::scratch drc_nocell]
    set t [tl::read_file [drc_batch_report]]
    regsub {<cell>[^<]*</cell>\s*<visited>} $t {<visited>} t
    tl::write_file [file join $d nocell.lyrdb] $t
    so::expect_fail {without a category or cell} drc.tcl -build $d -lyrdb [file join $d nocell.lyrdb]
}

so::garbled_file drc drc.tcl gds {abut\.py exited.*cannot read}
so::garbled_env drc drc.tcl

# ---- planted patch: the abutment arrays left out of the DRC layout ----

fault "drc: planted patch abut-no-array.patch (no abutment array placed) fails on the count of parts, before the DRC runs" {
    set d [tl::source_copy abut_no_array]
    tl::apply_patch abut-no-array.patch $d
    set b [so::build abut_no_array_build gds]
    set out [so::copy_expect_fail $d {parts in the DRC layout} drc.tcl -build $b]
    if {[regexp -line {^drc: kit DRC .*started at} $out]} { fail "the DRC ran although the layout lacks parts: $out" }
}
