# Kit comparison (flow/kitcompare.tcl): the report has every section at every corner, its named min / mean
# / max rows agree with the per-state rows above them, the ranking is in the order of the means, and the
# step fails on a kit cell it cannot characterize.
source [file join $::tl::root flow charlib.tcl]

set report [file join $::tl::build reports comparison.md]

# Cells of a Markdown table row.
proc md_cells {line} { lmap c [lrange [split $line |] 1 end-1] {string trim $c} }

# Checks a comparison report's text; an error names the first thing wrong.
proc check_report {text} {
    set lines [split $text \n]
    if {![regexp {Made by `tclsh flow/kitcompare.tcl` at (git commit [0-9a-f]+|no git commit)} $text]} { error "no command and git commit line" }
    foreach r [spec::table kit_cells] {
        if {[dict get $r status] ne "built"} continue
        set kit [dict get $r kit_cell]; set beside [dict get $r beside]
        foreach c [list $kit $beside] {
            if {![regexp "\n- $c: \[^\n\]*\\(Magic R\\+C extraction" $text]} { error "the report does not say $c came from its extracted netlist" }
        }
        if {![regexp "\\| $beside \\| \[0-9.\]+ \\|" $text] || ![regexp "\\| $kit \\| \[0-9.\]+ \\|" $text]} { error "no area rows" }
        set info [char::cell_info $beside]
        set nstates [expr {1 << [llength [dict get $info inputs]]}]
        foreach corner [char::corners] {
            # Leakage table: the state rows, then min, mean, max.
            set at [lsearch -glob $lines "### Leakage per input state, $corner *"]
            if {$at < 0} { error "no leakage section at $corner" }
            set rows {}
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} { lappend rows [md_cells [lindex $lines $i]] }
            if {[llength $rows] != $nstates + 3} { error "$corner leakage: [llength $rows] rows, want $nstates states and min, mean, max" }
            set states [lrange $rows 0 end-3]
            lassign [lrange $rows end-2 end] rmin rmean rmax
            foreach {row name} [list $rmin min $rmean mean $rmax max] {
                if {![string match "\*\*$name\*\**" [lindex $row 0]]} { error "$corner leakage: row '[lindex $row 0]' where **$name** belongs" }
            }
            # Columns 1..3: project, kit simulated, kit Liberty.
            foreach col {1 2 3} {
                set vals [lmap r $states {lindex $r $col}]
                set sum 0.0; foreach v $vals { set sum [expr {$sum + $v}] }
                foreach {row want} [list $rmin [tcl::mathfunc::min {*}$vals] $rmax [tcl::mathfunc::max {*}$vals] $rmean [expr {$sum / [llength $vals]}]] {
                    if {abs([lindex $row $col] - $want) > 0.006} { error "$corner leakage column $col: '[lindex $row 0]' is [lindex $row $col], the states give [format %.2f $want]" }
                }
            }
            # Ranking: cells in ascending order of their means.
            set rk [lsearch -inline -glob $lines "Leakage ranking at $corner,*"]
            set ranked [regexp -all -inline {\d+\. (\S+) \(([0-9.]+) pW\)} $rk]
            if {[llength $ranked] != 6} { error "$corner ranking: '$rk'" }
            if {[lindex $ranked 2] > [lindex $ranked 5]} { error "$corner ranking not lowest first: '$rk'" }
            set means [dict create [lindex $rmean 1] $beside [lindex $rmean 2] $kit]
            # Capacitance: mean (min..max) in order, per pin and edge.
            set at [lsearch -glob $lines "### Input capacitance, $corner *"]
            if {$at < 0} { error "no capacitance section at $corner" }
            set n 0
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                set r [md_cells [lindex $lines $i]]
                foreach col {2 3 4} {
                    if {![regexp {^([0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)$} [lindex $r $col] -> m lo hi]} { error "$corner capacitance: '[lindex $r $col]'" }
                    if {!($lo <= $m && $m <= $hi)} { error "$corner capacitance [lindex $r 0] [lindex $r 1]: $m is outside $lo..$hi (least and greatest swapped?)" }
                }
                incr n
            }
            if {$n != 2 * [llength [dict get $info inputs]]} { error "$corner capacitance: $n rows" }
            set at [lsearch -glob $lines "### Delays, $corner *"]
            if {$at < 0} { error "no delay section at $corner" }
            set n 0
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                foreach v [lrange [md_cells [lindex $lines $i]] 2 7] { if {![string is double -strict $v] || $v <= 0} { error "$corner delay row: '[lindex $lines $i]'" } }
                incr n
            }
            if {$n < 6} { error "$corner delays: $n rows" }
            if {[lsearch -glob $lines "Sanity, $corner:*"] < 0} { error "no sanity row at $corner" }
        }
    }
}

gate "kitcompare gate passed and its report has every section, with min/mean/max rows that agree with the states" {
    if {![file exists [file join $::tl::build results kitcompare.pass]]} { fail "no build/results/kitcompare.pass (run make kitcompare)" }
    check_report [tl::read_file $::report]
}

gate "docs/comparison.md (the committed copy) has every section and names its command and commit" {
    check_report [tl::read_file [file join $::tl::root docs comparison.md]]
}

# The report check itself on damaged copies: min and max swapped, ranking reversed, a range reversed.
fault "a report whose leakage max row holds the least state's value is caught" {
    set t [tl::read_file $::report]
    set lines [split $t \n]
    set i [lsearch -glob $lines "| \\*\\*max\\*\\**"]
    set j [lsearch -glob $lines "| \\*\\*min\\*\\**"]
    set a [md_cells [lindex $lines $i]]; set b [md_cells [lindex $lines $j]]
    lset a 1 [lindex $b 1]
    lset lines $i "| [join $a { | }] |"
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the damaged report" }
}
fault "a report whose ranking is not lowest first is caught" {
    set t [tl::read_file $::report]
    set lines [split $t \n]
    set i [lsearch -glob $lines "Leakage ranking at *"]
    set l [lindex $lines $i]
    regexp {^(.*as measured:) 1\. (\S+ \([0-9.]+ pW\)) 2\. (\S+ \([0-9.]+ pW\))\.$} $l -> head first second
    lset lines $i "$head 1. $second 2. $first."
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the reversed ranking" }
}
fault "a report capacitance with least and greatest swapped is caught" {
    set t [tl::read_file $::report]
    set n [regsub {(\| S \| rise \| [0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)} $t {\1 (\3..\2)} t]
    if {!$n} { fail "no S rise row" }
    if {![catch {check_report $t} msg]} { fail "the check passed on the swapped range" }
}

# The step fails when it cannot run.
fault "kitcompare: a kit cell named nokit in the spec fails" {
    set d [tl::source_copy kit_nokit]
    set spec [tl::read_file $d/docs/spec.md]
    set n [regsub {\| sg13g2_mux2_1 \| (\w+) \| built \|} $spec {| nokit | \1 | built |} spec]
    if {!$n} { fail "no built kit_cells row to rename" }
    tl::write_file $d/docs/spec.md $spec
    set out [tl::expect_fail "kitcompare nokit" tclsh $d/flow/kitcompare.tcl -build [tl::scratch kit_nokit_build] -jobs 1]
    if {![string match "*nokit*" $out]} { fail "the failure does not name nokit: $out" }
}

fault "kitcompare: a kit cell with no extracted netlist fails" {
    set b [tl::scratch kit_no_pex]
    foreach corner [char::corners] {
        foreach c [char::project_cells] {
            file mkdir $b/char/$c/$corner
            file copy [char::results_path $::tl::build $c $corner] $b/char/$c/$corner/
        }
    }
    set out [tl::expect_fail "kitcompare without the kit's extraction" tclsh [file join $::tl::root flow kitcompare.tcl] -build $b -jobs 1]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure: $out" }
}
