# The drc gate (flow/drc.tcl): the kit's run_drc.py on every cell alone and on its abutment array.
# The product's run is make's drc stage in this build: its verdict, reports and output are read here.
# One DRC run is made here: a batch holding every intact cell and, for each cell, its copy one grid step
# below the rule (told apart by cell name in the report, named beside the cells in a copy of the
# specification given with -spec). The run of every cell replaced by its copy whose gap sits exactly at
# the rule, with a renamed copy of the first cell beside them, is in tests/test_drc_at_rule.tcl, a file of
# its own so that the runner can run it beside this one (a DRC run's time grows with the cells it holds,
# so two runs cost about the same in one file or in two). Each array holds every other cell of its run.
# Helpers (the summary, report and array readers, M1.b and the grid, spec_naming): tests/drc_lib.tcl.
source [file join $::tl::root tests drc_lib.tcl]

# The product's own DRC run in this build (make's drc stage on every cell of the pins table:
# build/results/drc.pass, build/reports/drc/, its output in build/logs/drc.log; tl::stage_run), shared by
# the cases that read its verdict, report or output: {build code output}. Every file read must be no
# older than any cell's GDS (else the run judged an earlier layout and the case fails saying so).
proc drc_product_run {} {
    set gds [lmap c $so::cells { so::product gds $c }]
    return [tl::stage_run drc [list reports/drc/summary.txt reports/drc/abut.txt [drc_product_report_rel]] $gds]
}
# The product run's report, under build/ (exactly one .lyrdb).
proc drc_product_report_rel {} {
    set dbs [glob -nocomplain -directory [file join $::tl::build reports drc run] *.lyrdb]
    if {[llength $dbs] != 1} { error "[llength $dbs] .lyrdb reports in build/reports/drc/run, expected 1 (make drc)" }
    return [string range [lindex $dbs 0] [string length $::tl::build/] end]
}
proc drc_product_report {} { drc_product_run; return [file join $::tl::build [drc_product_report_rel]] }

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

# The neighbours on each side of CELL (as drawn or flipped) along the array's row ROW: {LEFT RIGHT}.
proc array_sides {row cell} {
    set own [list $cell ${cell}(flipped)]
    set left {}; set right {}
    for {set i 1} {$i < [llength $row]} {incr i} {
        set a [lindex $row [expr {$i - 1}]]; set b [lindex $row $i]
        if {$b in $own} { lappend left $a }
        if {$a in $own} { lappend right $b }
    }
    return [list [lsort -unique $left] [lsort -unique $right]]
}

gate "drc: each cell's abutment array places it beside itself flipped, every kit neighbour and every other project cell, as drawn and flipped, on both sides" {
    set b [lindex [drc_product_run] 0]
    foreach c $so::cells {
        set row [array_row $b $c]
        lassign [array_sides $row $c] left right
        set want [concat [list $c ${c}(flipped)] $drc::neighbours]
        foreach o $so::cells { if {$o ne $c} { lappend want $o ${o}(flipped) } }
        foreach n $want {
            if {$n ni $left || $n ni $right} { fail "the array of $c lacks $n on its left or right: $row" }
        }
    }
}

gate "drc: the DRC run prints when it starts and when it ends (progress)" {
    set out [lindex [drc_product_run] 2]
    if {![regexp -line {^drc: kit DRC \(run_drc\.py, no density\) on \d+ parts .*: started at \d\d:\d\d:\d\d$} $out]
        || ![regexp -line {^drc: kit DRC .*: ended at \d\d:\d\d:\d\d after \d+ s, exit code 0$} $out]} {
        fail "no start and end lines: $out"
    }
}

# The batch: every intact cell and, for each cell C, its copy C_gap_below one grid step below M1.b, in
# one DRC run on a specification naming them all (run once, shared like the product's run): {build code
# output damage}, DAMAGE a dict cell -> "" or why damage.py could not make that cell's copy (that cell's
# case then fails; the others still run).
set ::drc_batch_run ""
proc drc_batch_run {} {
    if {$::drc_batch_run eq ""} {
        set b [so::build drc_batch gds]
        set pairs {}; set damage {}
        foreach c $so::cells {
            if {[catch {
                so::damage m1gap [so::product gds $c] [file join $b ${c}_below.gds] $c ${c}_gap_below [expr {$::m1b - $::grid}]
            } msg]} {
                dict set damage $c $msg
                continue
            }
            dict set damage $c ""
            so::put $b ${c}_gap_below gds [file join $b ${c}_below.gds]
            lappend pairs ${c}_gap_below $c
        }
        set spec [spec_naming $b $pairs]
        set ::drc_batch_run [list $b {*}[so::step drc.tcl -build $b -spec $spec] $damage]
    }
    return $::drc_batch_run
}
proc drc_batch_report {} { return [lindex [glob [file join [lindex [drc_batch_run] 0] reports drc run *.lyrdb]] 0] }

foreach c $so::cells {
    fault "damage.spacing: drc: $c: M1.b one grid step below the rule, beside the intact cells: only it fails, on M1.b" [list apply {{c} {
        lassign [drc_batch_run] b code out damage
        if {[dict get $damage $c] ne ""} { fail "no damaged copy of $c: [dict get $damage $c]" }
        so::check_fail {DRC errors.*M1\.b} $code $out drc
        set counts [drc_counts [file join $b reports drc summary.txt]]
        if {![dict exists $counts ${c}_gap_below] || [dict get $counts ${c}_gap_below] < 1} { fail "${c}_gap_below has no error: $counts" }
        set rules [drc_rules_of [drc_batch_report] ${c}_gap_below]
        if {$rules ne "M1.b"} { fail "${c}_gap_below fails rules {$rules}, expected M1.b only" }
        foreach ok [list $c abut_$c abut_${c}_gap_below] {
            if {![dict exists $counts $ok] || [dict get $counts $ok] != 0} { fail "$ok is not listed with 0 errors though the cell is not damaged or the error is the damaged cell's own: $counts" }
        }
    }} $c]
}

# drc.tcl's own check of abut.py's array lines (drc::check_arrays), on rows written here from pairs:
# each kit neighbour and each other cell (as drawn and flipped) once left of the cell and once right of
# it, pairs apart ("|", not a cell, between them). Complete, it passes; with one neighbour's pair on one
# side left out, it fails naming that neighbour and that side; without the cell's flipped copy, it fails.
# The row of cell C: C beside itself and flipped, then each of OTHERS left of C and right of C, but the
# pair {N SIDE} given as SKIP.
proc pair_row {c others {skip ""}} {
    set r [list $c $c ${c}(flipped) $c |]
    foreach n $others {
        if {$skip ne [list $n left]} { lappend r $n $c | }
        if {$skip ne [list $n right]} { lappend r $c $n | }
    }
    return $r
}
fault "drc: an array without one neighbour on one side, or without the cell flipped, fails the array check" {
    set c $so::cell
    set o other_cell
    set cells [list $c $o]
    set others [concat $drc::neighbours [list $o ${o}(flipped)]]
    set other_line "array $o [pair_row $o [concat $drc::neighbours [list $c ${c}(flipped)]]]"
    drc::check_arrays "array $c [pair_row $c $others]\n$other_line" $cells $drc::neighbours
    foreach n $others {
        foreach side {left right} {
            set bad "array $c [pair_row $c $others [list $n $side]]\n$other_line"
            if {![catch {drc::check_arrays $bad $cells $drc::neighbours} msg]} { fail "an array without $n on the $side passed" }
            if {![string match "*array of $c lacks $n on the $side:*" $msg]} { fail "without $n on the $side: $msg" }
        }
    }
    set bad "array $c [concat [list $c $c |] [lrange [pair_row $c $others] 5 end]]\n$other_line"
    if {![catch {drc::check_arrays $bad $cells $drc::neighbours} msg]} { fail "an array without $c flipped passed" }
    if {![string match "*lacks ${c}(flipped) on the left, ${c}(flipped) on the right*" $msg]} { fail "without $c flipped: $msg" }
}

# The judge alone, on reports from the runs above: a report with drc_errors_max items passes, one with
# one item more fails (the batch report has an item for each placement of each copy below the rule).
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
