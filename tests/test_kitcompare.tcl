# Kit comparison (flow/kitcompare.tcl): the report has every section at every corner, its named min / mean
# / max rows agree with the per-state rows above them, the ranking is in the order of the means, and the
# step fails on a kit cell it cannot characterize. The kit cell's figures in the report are those of the
# kit Liberty files flow/resim.tcl judged (read here with this file's own code), a kit figure damaged in
# the report's data (the kit's characterization results) fails the step through that re-simulation, and
# a kit Liberty missing an entry the specification names, or holding one twice or one more, fails.
# Emptied spec tables fail the step with their reason; -cell or -spec without a scratch folder writes no
# result, and -update with -cell stops before any run.
# Lines that read docs/comparison.md (the committed copy, regenerated after a merge): check_report's
# patterns ("Made by `tclsh flow/kitcompare.tcl` at", "- KIT, CORNER: ....lib: RESIM: pass, N comparisons",
# "- CELL: ... (Magic extraction", the area rows, the "### Leakage per input state", "Leakage ranking at",
# "### Input capacitance", "### Delays" and "Sanity, CORNER:" lines).
source [file join $::tl::root flow charlib.tcl]
source [file join $::tl::root tests own_function.tcl]

set report [file join $::tl::build reports comparison.md]

# Cells of a Markdown table row.
proc md_cells {line} { lmap c [lrange [split $line |] 1 end-1] {string trim $c} }

# ---- reading a Liberty file here, with this file's own code (not the flow's readers) ----

# {start open close} of the first block whose head matches RE at or after FROM (the head ends at its "{").
proc lt_block {text re {from 0}} { return [tl::brace_block $text $re $from] }
# The bodies of every block whose head matches RE in TEXT, in order.
proc lt_bodies {text re} {
    set out {}; set from 0
    while {![catch {lt_block $text $re $from} b]} {
        lassign $b s o c
        lappend out [string range $text [expr {$o + 1}] [expr {$c - 1}]]
        set from [expr {$c + 1}]
    }
    return $out
}
proc lt_cell {path cell} {
    set t [tl::read_file $path]
    lassign [lt_block $t "\\mcell \\(\"?$cell\"?\\) \\\{"] s o c
    return [string range $t [expr {$o + 1}] [expr {$c - 1}]]
}
# The first value of simple attribute NAME in BODY (quotes removed); an error when there is none.
proc lt_attr {body name} {
    if {![regexp -- "(?:^|\[\\s;\])$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> v]} { error "no $name" }
    return [string trim $v]
}
proc lt_pin {cellbody pin} { lindex [lt_bodies $cellbody "\\mpin \\(\"?$pin\"?\\) \\\{"] 0 }
proc lt_numbers {s} { lmap w [split [string map {\" " " \\ " "} $s] ", \t\n"] { if {$w eq ""} continue; set w } }
# {when value ...} of every leakage_power group.
proc lt_leakage {cellbody} {
    set out {}
    foreach b [lt_bodies $cellbody {\mleakage_power \(\) \{}] { lappend out [lt_attr $b when] [lt_attr $b value] }
    return $out
}
# {least greatest} of complex attribute NAME in a pin body.
proc lt_range {pinbody name} {
    if {![regexp -- "\\m$name \\((\[^)\]*)\\)" $pinbody -> v]} { error "no $name" }
    return [lt_numbers $v]
}
# {label body ...} of the timing groups of the output pin body: label "PIN -> OUT SENSE ?when W?".
proc lt_groups {outbody output} {
    set out {}
    foreach b [lt_bodies $outbody {\mtiming \(\) \{}] {
        set w ""; catch {set w [lt_attr $b when]}
        lappend out "[lt_attr $b related_pin] -> $output [lt_attr $b timing_sense][expr {$w eq "" ? "" : " when $w"}]" $b
    }
    return $out
}
# Table KIND of a timing group body: dict i1 i2 rows (a list of rows).
proc lt_table {groupbody kind} {
    set b [lindex [lt_bodies $groupbody "\\m$kind \\(\\w*\\) \\\{"] 0]
    foreach a {index_1 index_2 values} {
        if {![regexp -- "\\m$a \\((\[^)\]*)\\)" $b -> v]} { error "$kind: no $a" }
        set $a $v
    }
    set i1 [lt_numbers $index_1]; set i2 [lt_numbers $index_2]
    set rows {}
    foreach {- r} [regexp -all -inline {"([^"]*)"} $values] { lappend rows [lt_numbers $r] }
    return [dict create i1 $i1 i2 $i2 rows $rows]
}

# Checks a comparison report's text; an error names the first thing wrong.
proc check_report {text} {
    set lines [split $text \n]
    if {![regexp {Made by `tclsh flow/kitcompare.tcl` at (git commit [0-9a-f]+|no git commit)} $text]} { error "no command and git commit line" }
    foreach r [spec::table kit_cells] {
        if {[dict get $r status] ne "built"} continue
        set kit [dict get $r kit_cell]; set beside [dict get $r beside]
        foreach corner [spec::corners] {
            if {![regexp "\n- $kit, $corner: \[^\n\]*\\.lib: RESIM: pass, \\d+ comparisons" $text]} { error "no passed re-simulation line for $kit at $corner" }
        }
        foreach c [list $kit $beside] {
            if {![regexp "\n- $c: \[^\n\]*\\(Magic (R\\+C )?extraction" $text]} { error "the report does not say $c came from its extracted netlist" }
        }
        if {![regexp "\\| $beside \\| \[0-9.\]+ \\|" $text] || ![regexp "\\| $kit \\| \[0-9.\]+ \\|" $text]} { error "no area rows" }
        lassign [own_pins $beside] inputs output
        set nstates [expr {1 << [llength $inputs]}]
        foreach corner [spec::corners] {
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
            # Columns 1..3: project, kit simulated, kit Liberty. The report prints two decimals: the least
            # and greatest of the printed states are the printed min and max exactly; the mean of the
            # printed states is off the printed mean by at most a half unit of the last place for the
            # states' rounding and another for the mean's (plus 1e-9 for the binary rounding of the difference).
            set last_place 0.01
            foreach col {1 2 3} {
                set vals [lmap r $states {lindex $r $col}]
                set sum 0.0; foreach v $vals { set sum [expr {$sum + $v}] }
                foreach {row want tol} [list $rmin [tcl::mathfunc::min {*}$vals] 0 $rmax [tcl::mathfunc::max {*}$vals] 0 \
                        $rmean [expr {$sum / [llength $vals]}] [expr {$last_place + 1e-9}]] {
                    if {abs([lindex $row $col] - $want) > $tol} { error "$corner leakage column $col: '[lindex $row 0]' is [lindex $row $col], the states give [format %.2f $want]" }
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
            if {$n != 2 * [llength $inputs]} { error "$corner capacitance: $n rows" }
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

gate "docs/comparison.md (the committed copy) has every section, its passed re-simulation lines, and names its command and commit" {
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
    if {![regexp -- {leakage column 1: '\*\*max\*\*[^']*' is [0-9.]+, the states give} $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report whose ranking is not lowest first is caught" {
    set t [tl::read_file $::report]
    set lines [split $t \n]
    set i [lsearch -glob $lines "Leakage ranking at *"]
    set l [lindex $lines $i]
    regexp {^(.*as measured:) 1\. (\S+ \([0-9.]+ pW\)) 2\. (\S+ \([0-9.]+ pW\))\.$} $l -> head first second
    lset lines $i "$head 1. $second 2. $first."
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the reversed ranking" }
    if {![regexp -- {ranking not lowest first} $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report capacitance with least and greatest swapped is caught" {
    set t [tl::read_file $::report]
    set n [regsub {(\| S \| rise \| [0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)} $t {\1 (\3..\2)} t]
    if {!$n} { fail "no S rise row" }
    if {![catch {check_report $t} msg]} { fail "the check passed on the swapped range" }
    if {![regexp -- {capacitance S rise: [0-9.]+ is outside [0-9.]+\.\.[0-9.]+} $msg]} { fail "the check failed for another reason: $msg" }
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
    foreach corner [spec::corners] {
        foreach c [spec::cells] {
            file mkdir $b/char/$c/$corner
            file copy [char::results_path $::tl::build $c $corner] $b/char/$c/$corner/
        }
    }
    set out [tl::expect_fail "kitcompare without the kit's extraction" tclsh [file join $::tl::root flow kitcompare.tcl] -build $b -jobs 1]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure: $out" }
}

# ---- the kit figures printed are the figures flow/resim.tcl judged ----

set kits [lmap r [spec::table kit_cells] {expr {[dict get $r status] eq "built" ? [dict get $r kit_cell] : [continue]}}]

# The kit Liberty file flow/kitcompare.tcl wrote under BUILD for KIT at CORNER, and its cell's body.
proc kit_lib {build kit corner} { file join $build reports kit ${kit}_[own_corner_suffix $corner].lib }
proc kit_cell_body {build kit corner} { lt_cell [kit_lib $build $kit $corner] $kit }
# The project cell kit cell KIT is set beside.
proc beside_of {kit} { dict get [spec::row kit_cells $kit] beside }

# Every kit figure of the report equals its kit Liberty file's (at the report's rounding), and resim's
# report on that file passed and shows the file's leakage values. Returns the number of figures.
proc check_kit_figures {text build} {
    set lines [split $text \n]
    set n 0
    foreach kit $::kits {
        lassign [own_pins [beside_of $kit]] inputs output
        foreach corner [spec::corners] {
            set cb [kit_cell_body $build $kit $corner]
            set leak {}
            foreach {w v} [lt_leakage $cb] { dict set leak $w $v }
            set rs [tl::read_file [file join $build reports kit resim_${kit}_$corner.txt]]
            if {![regexp {\nRESIM: pass} $rs]} { error "flow/resim.tcl's report on $kit at $corner has no pass" }
            dict for {w v} $leak {
                if {![regexp "leakage when [string map {! \\! & \\&} $w] \\(pW\\): liberty (\\S+) " $rs -> lv] || $lv != $v} {
                    error "flow/resim.tcl's report at $corner does not judge the file's leakage $w = $v"
                }
            }
            # Leakage: the kit column (2) of the state rows, min and max over them, the mean row is
            # cell_leakage_power.
            set want [dict create **min** [tcl::mathfunc::min {*}[dict values $leak]] **max** [tcl::mathfunc::max {*}[dict values $leak]] \
                **mean** [lt_attr $cb cell_leakage_power]]
            set at [lsearch -glob $lines "### Leakage per input state, $corner *"]
            if {$at < 0} { error "no leakage section at $corner" }
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                set c [md_cells [lindex $lines $i]]
                set w [lindex [lindex $c 0] 0]
                if {[dict exists $leak $w]} { set v [dict get $leak $w] } elseif {[dict exists $want $w]} { set v [dict get $want $w] } else { error "$corner leakage row '$w' is no state of the kit Liberty" }
                if {[lindex $c 2] ne [format %.2f $v]} { error "$corner leakage $w: the report prints [lindex $c 2] for $kit, its Liberty gives $v" }
                incr n
            }
            # Capacitance: "mean (least..greatest)" in fF, column 3.
            set at [lsearch -glob $lines "### Input capacitance, $corner *"]
            if {$at < 0} { error "no capacitance section at $corner" }
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                lassign [md_cells [lindex $lines $i]] pin e - got
                set pb [lt_pin $cb $pin]
                lassign [lt_range $pb ${e}_capacitance_range] lo hi
                set v [format "%.3f (%.3f..%.3f)" [expr {[lt_attr $pb ${e}_capacitance] * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
                if {$got ne $v} { error "$corner capacitance $pin $e: the report prints '$got' for $kit, its Liberty gives '$v'" }
                incr n
            }
            # Delays: columns 3 (cell_rise) and 6 (cell_fall) at the row's table point.
            set groups [lt_groups [lt_pin $cb $output] $output]
            set at [lsearch -glob $lines "### Delays, $corner *"]
            if {$at < 0} { error "no delay section at $corner" }
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                set c [md_cells [lindex $lines $i]]
                if {![dict exists $groups [lindex $c 0]]} { error "$corner delay row '[lindex $c 0]' is no timing group of the kit Liberty" }
                lassign [split [string map {" " ""} [lindex $c 1]] ,] slew load
                foreach kind {cell_rise cell_fall} col {3 6} {
                    set t [lt_table [dict get $groups [lindex $c 0]] $kind]
                    set ti [lsearch -exact -real [dict get $t i1] $slew]; set tj [lsearch -exact -real [dict get $t i2] $load]
                    if {$ti < 0 || $tj < 0} { error "$corner delay row: point $slew, $load is not in the table" }
                    set v [format %.4f [lindex [dict get $t rows] $ti $tj]]
                    if {[lindex $c $col] ne $v} { error "$corner [lindex $c 0] $kind at $slew, $load: the report prints [lindex $c $col] for $kit, its Liberty gives $v" }
                    incr n
                }
            }
        }
    }
    if {!$n} { error "no kit figure found in the report" }
    return $n
}

gate "every kit figure in the report is the figure of the kit Liberty file that flow/resim.tcl judged and passed" {
    check_kit_figures [tl::read_file $::report] $::tl::build
}
fault "a report whose kit leakage state is not its kit Liberty's (doubled) is caught" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "| !A0&!A1&!S |*"]
    set c [md_cells [lindex $lines $i]]
    lset c 2 [format %.2f [expr {[lindex $c 2] * 2}]]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_kit_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the damaged report" }
    if {![regexp -- {leakage !A0&!A1&!S: the report prints [0-9.]+ for \S+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report whose kit capacitance least and greatest are swapped (min for max) is caught" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "| S | rise |*"]
    set c [md_cells [lindex $lines $i]]
    lset c 3 [regsub {\(([0-9.]+)\.\.([0-9.]+)\)} [lindex $c 3] {(\2..\1)}]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_kit_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the damaged report" }
    if {![regexp -- {capacitance S rise: the report prints '[^']*' for \S+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}

# ---- flow/kitcompare.tcl on copies of the build's results: the kit figures go through flow/resim.tcl ----

# A build folder with copies of what flow/kitcompare.tcl reads: every cell's extracted netlist, its results
# at every corner (naming the copied netlist) and the project cells' LEF. The tests never touch
# build/results/kitcompare.* and do not depend on the build folder after the copy; results that are
# stale in the build are an error here (run make kitcompare), never a characterization run.
proc kit_build {name} {
    set b [tl::scratch $name]
    foreach c [concat [spec::cells] $::kits] {
        set kind [expr {$c in $::kits ? "kit" : "cells"}]
        file mkdir $b/$kind/$c
        file copy [file join $::tl::build $kind $c $c.pex.spice] $b/$kind/$c/
        if {$kind eq "cells"} { file copy [file join $::tl::build cells $c $c.lef] $b/cells/$c/ }
        foreach corner [spec::corners] {
            set r [char::read_results $::tl::build $c $corner]
            dict set r netlist path [file join $b $kind $c $c.pex.spice]
            char::write_results [char::results_path $b $c $corner] $r
            char::read_results $b $c $corner
        }
    }
    return $b
}
proc kitcompare_on {b} { list [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] -build $b -jobs 2 }
# Rewrites the results of KIT at CORNER in build B: SCRIPT gets the results dict as r and returns it.
proc edit_results {b kit corner script} {
    set r [char::read_results $b $kit $corner]
    set r2 [apply [list r $script] $r]
    if {$r2 eq $r} { error "the edit changed nothing" }
    char::write_results [char::results_path $b $kit $corner] $r2
}
set kit [lindex $kits 0]
lassign [spec::corners] typ slow

gate "kitcompare passes on copies of the build's results, every kit figure re-simulated within its limits" {
    set b [kit_build copy_pass]
    set out [tl::expect_pass "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {VERDICT: pass kitcompare} $out]} { fail "no pass verdict: $out" }
    check_report [tl::read_file $b/reports/comparison.md]
    check_kit_figures [tl::read_file $b/reports/comparison.md] $b
}

fault "kitcompare: a kit leakage state doubled in the report's data at slow fails at slow alone" {
    set b [kit_build leak_doubled]
    edit_results $b $::kit $::slow { dict set r leakage !A0&!A1&!S [expr {[dict get $r leakage !A0&!A1&!S] * 2}]; return $r }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    set fails [lsearch -all -inline -glob [split [tl::read_file $b/reports/kit/resim_${::kit}_$::slow.txt] \n] "FAIL *"]
    if {[llength $fails] != 1 || ![string match "*$::slow leakage when !A0&!A1&!S *" [lindex $fails 0]]} { fail "not the doubled state alone: $fails" }
    if {![regexp "re-simulation of $::kit at $::typ: RESIM: pass" $out]} { fail "typ did not pass: $out" }
}

fault "kitcompare: a kit cell_rise and cell_fall swapped (edge) in the report's data fails" {
    set b [kit_build edge_swapped]
    edit_results $b $::kit $::typ {
        set arcs {}
        foreach a [dict get $r arcs] {
            if {[dict get $a pin] eq "A0"} {
                set rise [dict get $a tables cell_rise]
                dict set a tables cell_rise [dict get $a tables cell_fall]
                dict set a tables cell_fall $rise
            }
            lappend arcs $a
        }
        dict set r arcs $arcs
        return $r
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {FAIL [^\n]*A0 -> X[^\n]*cell_(rise|fall)} $out]} { fail "no failing A0 delay row: $out" }
}

fault "kitcompare: a kit capacitance range with least and greatest swapped (min for max) in the report's data fails" {
    set b [kit_build range_swapped]
    edit_results $b $::kit $::typ {
        set s [dict get $r capacitance S rise_summary]
        dict set r capacitance S rise_summary [dict merge $s [dict create min [dict get $s max] max [dict get $s min]]]
        return $r
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![string match "*S rise_capacitance_range*" $out]} { fail "no failing range row: $out" }
}

fault "kitcompare: a missing kit netlist (its results present) fails" {
    set b [kit_build no_kit_netlist]
    file delete $b/kit/$::kit/$::kit.pex.spice
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure: $out" }
}

fault "kitcompare: kit results made from a netlist given to flow/char.tcl, not the extracted one, fail" {
    set b [kit_build other_kit_netlist]
    set other $b/other.spice
    file copy $b/kit/$::kit/$::kit.pex.spice $other
    set fh [open $other a]; puts $fh "* one more line"; close $fh
    foreach corner [spec::corners] {
        edit_results $b $::kit $corner "dict set r netlist [list [dict create path $other source given md5 [char::file_md5 $other]]]; return \$r"
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp "VERDICT: fail kitcompare $::kit at $::typ was characterized from a given netlist \\(\[^)\]*other.spice\\), not the extracted one" $out]} { fail "unexpected failure: $out" }
}

# ---- the kit cell's Liberty holds exactly the entries the specification names ----

# A copy of the kit Liberty the build's kitcompare wrote for KIT at CORNER, edited by SCRIPT (on $t);
# the re-simulation's check of the entries alone on it must fail with exit 1 and print PATTERN.
proc kit_entry_case {name corner script pattern} {
    set d [tl::scratch kit_entries_$name]
    set lib $d/[file tail [kit_lib $::tl::build $::kit $corner]]
    file copy [kit_lib $::tl::build $::kit $corner] $lib
    set t [tl::read_file $lib]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { error "the edit changed nothing" }
    tl::write_file $lib $t2
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only -cell $::kit -corner $corner \
        -lib $lib -build $d -report $d/r.txt] code out
    if {$code != 1} { fail "exit code $code, want 1: $out" }
    if {![regexp -- $pattern $out]} { fail "the output does not match '$pattern': $out" }
    if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: $out" }
}
# {start end} (header line to closing brace and newline) of the block of TEXT whose body matches RE
# among the blocks whose head matches HEAD.
proc span_of {text head re} {
    set from 0
    while {![catch {lt_block $text $head $from} b]} {
        lassign $b s o c
        if {[regexp -- $re [string range $text $o $c]]} {
            return [list [expr {[string last "\n" $text $s] + 1}] [string first "\n" $text $c]]
        }
        set from [expr {$c + 1}]
    }
    error "no block $head holding $re"
}
gate "resim -entries-only passes on the kit Liberty files the build's kitcompare wrote" {
    foreach corner [spec::corners] {
        set out [tl::expect_pass "resim -entries-only" [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only \
            -cell $::kit -corner $corner -lib [kit_lib $::tl::build $::kit $corner] -build [tl::scratch kit_entries_pass_$corner] \
            -report [tl::scratch kit_entries_pass_report_$corner]/r.txt]
        if {![string match "*RESIM: pass, entries only*" $out]} { fail "no pass: $out" }
    }
}
fault "kit Liberty: a leakage state deleted fails, naming it" {
    kit_entry_case leak_missing $::typ {
        string replace $t {*}[span_of $t {\mleakage_power \(\) \{} {when : "A0&A1&!S";}] ""
    } {FAIL [^\n]*entry leakage_power when A0&A1&!S: missing}
}
fault "kit Liberty: a timing group with `when` repeated fails, naming it" {
    kit_entry_case group_twice $::slow {
        set sp [span_of $t {\mtiming \(\) \{} {when : "\(!A0 \* A1\)";}]
        set piece [string range $t {*}$sp]
        string replace $t {*}$sp "$piece$piece"
    } {FAIL [^\n]*entry timing S -> X when !A0&A1: given 2 times}
}
fault "kit Liberty: an extra input pin fails, naming it" {
    kit_entry_case pin_extra $::typ {
        set sp [span_of $t {\mpin \(S\) \{} {direction : input}]
        set piece [string range $t {*}$sp]
        string replace $t {*}$sp "$piece[string map {"pin (S)" "pin (TE)"} $piece]"
    } {FAIL [^\n]*entry pin TE \(direction 'input'\): extra}
}

fault "kitcompare: a kit leakage state missing from the report's data at slow fails, naming it at slow alone" {
    set b [kit_build leak_missing]
    edit_results $b $::kit $::slow { dict unset r leakage A0&!A1&S; return $r }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {VERDICT: fail kitcompare ([^\n]*)} $out -> why]} { fail "no fail verdict: $out" }
    # The kit results' check of the entries (char::check_entries) refuses the incomplete set before its
    # Liberty is written.
    if {![regexp "^results of $::kit at $::slow: \[^\n\]*missing: leakage A0&!A1&S" $why]} { fail "the failure does not name the missing state at $::slow: $why" }
    if {[string match "*at $::typ*" $why]} { fail "the failure names $::typ too: $why" }
    if {![regexp "re-simulation of $::kit at $::typ: RESIM: pass" $out]} { fail "typ did not pass: $out" }
}

# ---- emptied specification tables: each table the step reads, emptied in a copy of the sources ----

foreach {table reason} {
    pins      {the specification's pins table lists no cell}
    corners   {the specification's corners table lists no corner}
    kit_cells {the spec's kit_cells table lists no kit cell}
    liberty   {table 'liberty' has no row}
    limits    {table 'limits' has no row}
} {
    fault "kitcompare: the spec's $table table emptied fails, saying why" [list apply {{table reason} {
        set d [tl::source_copy kit_empty_$table]
        tl::empty_table $d/docs/spec.md $table
        set b [kit_build kit_empty_${table}_build]
        set out [tl::expect_fail "kitcompare" [info nameofexecutable] $d/flow/kitcompare.tcl -root $d -build $b -jobs 2]
        if {![regexp "VERDICT: fail kitcompare \[^\n\]*$reason" $out]} { fail "the reason is not given: [string range $out end-1500 end]" }
        if {![file exists $b/results/kitcompare.fail]} { fail "no kitcompare.fail under the scratch build folder" }
    }} $table $reason]
}
fault "kitcompare: a kit_cells table with no built row fails, saying why" {
    set d [tl::source_copy kit_none_built]
    set spec [tl::read_file $d/docs/spec.md]
    set n [regsub -all {(\n\| sg13g2_\w+ \| \w+ \| )built( \|)} $spec {\1not built\2} spec]
    if {!$n} { fail "no built kit_cells row" }
    tl::write_file $d/docs/spec.md $spec
    set b [kit_build kit_none_built_build]
    set out [tl::expect_fail "kitcompare" [info nameofexecutable] $d/flow/kitcompare.tcl -root $d -build $b -jobs 2]
    if {![regexp {VERDICT: fail kitcompare [^\n]*kit_cells table has no built row} $out]} { fail "the reason is not given: $out" }
}

# ---- -cell narrows the check: never the product's verdict ----

# {name mtime content ...} of build/results/kitcompare.*.
proc kit_verdict {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join $::tl::build results kitcompare.*]]] { lappend out [file tail $f] [file mtime $f] [tl::read_file $f] }
    return $out
}
foreach {opt value} [list -cell [lindex [spec::cells] 0] -spec [file join $::tl::root docs spec.md]] {
    fault "kitcompare $opt with no scratch folder stops with exit 2 and leaves build/results untouched" [list apply {{opt value} {
        set before [kit_verdict]
        lassign [tl::run [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] $opt $value] code out
        if {$code != 2 || ![regexp {no result written} $out] || ![regexp -- "$opt narrow the check" $out]} { fail "exit code $code: $out" }
        if {[kit_verdict] ne $before} { fail "build/results/kitcompare.* changed" }
    }} $opt $value]
}
# -spec reaches flow/resim.tcl: a specification copy whose resim_leakage_rel is 0 (no re-simulated leakage
# equals the kit Liberty's to the last digit) fails the kit's re-simulation at its leakage rows.
fault "kitcompare -spec FILE: the kit figures' re-simulation judges with that specification's limits" {
    set b [kit_build kit_spec]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    if {![regsub {\n\| resim_leakage_rel \| [0-9.eE+-]+ \|} $spec "\n| resim_leakage_rel | 0 |" spec]} { fail "no resim_leakage_rel row in the spec" }
    tl::write_file $b/spec.md $spec
    set out [tl::expect_fail "kitcompare -spec" {*}[kitcompare_on $b] -spec $b/spec.md]
    if {![regexp "VERDICT: fail kitcompare independent re-simulation of the kit figures: $::kit $::typ: RESIM: fail\[^\n\]*leakage when" $out]} { fail "not the re-simulation's leakage rows: $out" }
}
fault "kitcompare -update with -cell stops with exit 2 before it characterizes or re-simulates anything" {
    set s [tl::scratch kit_update_cell]
    set before [kit_verdict]
    set committed [tl::read_file [file join $::tl::root docs comparison.md]]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] -cell [lindex [spec::cells] 0] -scratch $s -update] code out
    if {$code != 2 || ![regexp {ERROR: -update with -cell: the committed report covers every kit cell\nno result written} $out]} { fail "exit code $code: $out" }
    if {[regexp {characterizing|resim:|re-simulation of} $out]} { fail "it ran before stopping: $out" }
    if {[file exists $s/results] || [file exists $s/reports]} { fail "it wrote under the scratch folder: [glob -nocomplain $s/*]" }
    if {[kit_verdict] ne $before || [tl::read_file [file join $::tl::root docs comparison.md]] ne $committed} { fail "build/results/kitcompare.* or docs/comparison.md changed" }
}

# ---- citations ----

gate "the comparison report cites Magic's extraction defect by its tracker and title, no issue by a bare number" {
    set t [tl::read_file $::report]
    if {[regexp -nocase {issue\s*#?\d+|#\d+} $t m]} { fail "the report cites '$m'" }
    if {![string match "*RTimothyEdwards/magic*\"extresist converts coupling capacitance to substrate capacitance and*can double-count preserved coupling caps\"*" $t]} {
        fail "the report does not cite the tracker entry by its title"
    }
}

# ---- planted patch: a corner's re-simulation skipped ----

fault "kitcompare: planted patch kitcompare-skip-corner.patch (the last corner skipped) fails on its count of re-simulation runs" {
    set d [tl::source_copy kitcompare_skip_corner]
    tl::apply_patch kitcompare-skip-corner.patch $d
    set b [kit_build skip_corner_build]
    set nk [llength $::kits]; set nc [llength [spec::corners]]
    lassign [tl::run [info nameofexecutable] $d/flow/kitcompare.tcl -build $b -jobs 2] code out
    if {$code != 1} { fail "exit code $code, want 1:\n[string range $out end-1500 end]" }
    set want "independent re-simulation: [expr {$nk * ($nc - 1)}] runs, the specification names $nk kit cell\\(s\\) x $nc corner\\(s\\)"
    if {![regexp -- $want $out]} { fail "the failure does not name the count ('$want'):\n[string range $out end-1500 end]" }
}
