# Kit comparison (flow/kitcompare.tcl): the report has every section at every corner, its named min / mean
# / max rows agree with the per-state rows above them, the ranking is in the order of the means, and the
# step fails on a kit cell it cannot characterize. The kit cell's figures in the report are those of the
# kit Liberty files flow/resim.tcl judged, and a kit figure damaged in the report's data (the kit's
# characterization results) fails the step through that re-simulation.
source [file join $::tl::root flow liberty.tcl]

set report [file join $::tl::build reports comparison.md]

# Cells of a Markdown table row.
proc md_cells {line} { lmap c [lrange [split $line |] 1 end-1] {string trim $c} }

# Checks a comparison report's text; an error names the first thing wrong. RESIM 1: each kit cell at each
# corner must also have its re-simulation line, passed (the committed copy predates those lines).
proc check_report {text {resim 0}} {
    set lines [split $text \n]
    if {![regexp {Made by `tclsh flow/kitcompare.tcl` at (git commit [0-9a-f]+|no git commit)} $text]} { error "no command and git commit line" }
    foreach r [spec::table kit_cells] {
        if {[dict get $r status] ne "built"} continue
        set kit [dict get $r kit_cell]; set beside [dict get $r beside]
        if {$resim} {
            foreach corner [char::corners] {
                if {![regexp "\n- $kit, $corner: \[^\n\]*\\.lib: RESIM: pass, \\d+ comparisons" $text]} { error "no passed re-simulation line for $kit at $corner" }
            }
        }
        foreach c [list $kit $beside] {
            if {![regexp "\n- $c: \[^\n\]*\\(Magic (R\\+C )?extraction" $text]} { error "the report does not say $c came from its extracted netlist" }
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
    check_report [tl::read_file $::report] 1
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

# ---- the kit figures printed are the figures flow/resim.tcl judged ----

set kits [lmap r [spec::table kit_cells] {expr {[dict get $r status] eq "built" ? [dict get $r kit_cell] : [continue]}}]

# The cell group of kit cell KIT in the Liberty file flow/kitcompare.tcl wrote under BUILD at CORNER.
proc kit_cell_group {build kit corner} {
    set lib [file join $build reports kit ${kit}_[dict get [char::corner_info $corner] suffix].lib]
    set lg [lindex [liberty::groups [liberty::read $lib] library] 0]
    set cg [lindex [liberty::groups [liberty::children $lg] cell $kit] 0]
    if {$cg eq ""} { error "$lib has no cell $kit" }
    return $cg
}

# Every kit figure of the report equals its kit Liberty file's (at the report's rounding), and resim's
# report on that file passed and shows the file's leakage values. Returns the number of figures.
proc check_kit_figures {text build} {
    set lines [split $text \n]
    set n 0
    foreach kit $::kits {
        set output [dict get [char::cell_info $kit] output]
        foreach corner [char::corners] {
            set cg [kit_cell_group $build $kit $corner]
            set leak {}
            foreach lp [liberty::groups [liberty::children $cg] leakage_power] { dict set leak [string map {" " ""} [liberty::attr $lp when]] [liberty::attr $lp value] }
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
                **mean** [liberty::attr $cg cell_leakage_power]]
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
                set pg [lindex [liberty::groups [liberty::children $cg] pin $pin] 0]
                lassign [liberty::numbers [liberty::complex $pg ${e}_capacitance_range]] lo hi
                set v [format "%.3f (%.3f..%.3f)" [expr {[liberty::attr $pg ${e}_capacitance] * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
                if {$got ne $v} { error "$corner capacitance $pin $e: the report prints '$got' for $kit, its Liberty gives '$v'" }
                incr n
            }
            # Delays: columns 3 (cell_rise) and 6 (cell_fall) at the row's table point.
            set groups {}
            foreach tg [liberty::groups [liberty::children [lindex [liberty::groups [liberty::children $cg] pin $output] 0]] timing] {
                set w [liberty::attr $tg when ""]
                dict set groups "[liberty::attr $tg related_pin] -> $output [liberty::attr $tg timing_sense][expr {$w eq "" ? "" : " when $w"}]" $tg
            }
            set at [lsearch -glob $lines "### Delays, $corner *"]
            if {$at < 0} { error "no delay section at $corner" }
            for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                set c [md_cells [lindex $lines $i]]
                if {![dict exists $groups [lindex $c 0]]} { error "$corner delay row '[lindex $c 0]' is no timing group of the kit Liberty" }
                lassign [split [string map {" " ""} [lindex $c 1]] ,] slew load
                foreach kind {cell_rise cell_fall} col {3 6} {
                    set t [liberty::table [lindex [liberty::groups [liberty::children [dict get $groups [lindex $c 0]]] $kind] 0]]
                    set ti [lsearch -exact -real [dict get $t index_1] $slew]; set tj [lsearch -exact -real [dict get $t index_2] $load]
                    if {$ti < 0 || $tj < 0} { error "$corner delay row: point $slew, $load is not in the table" }
                    set v [format %.4f [lindex [dict get $t values] $ti $tj]]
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
}
fault "a report whose kit capacitance least and greatest are swapped (min for max) is caught" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "| S | rise |*"]
    set c [md_cells [lindex $lines $i]]
    lset c 3 [regsub {\(([0-9.]+)\.\.([0-9.]+)\)} [lindex $c 3] {(\2..\1)}]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_kit_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the damaged report" }
}

# ---- flow/kitcompare.tcl on copies of the build's results: the kit figures go through flow/resim.tcl ----

# A build folder with copies of what flow/kitcompare.tcl reads: every cell's extracted netlist, its results
# at every corner (naming the copied netlist) and the project cells' LEF. The tests never touch
# build/results/kitcompare.* and do not depend on the build folder after the copy; results that are
# stale in the build are an error here (run make kitcompare), never a characterization run.
proc kit_build {name} {
    set b [tl::scratch $name]
    foreach c [concat [char::project_cells] $::kits] {
        set kind [expr {$c in $::kits ? "kit" : "cells"}]
        file mkdir $b/$kind/$c
        file copy [file join $::tl::build $kind $c $c.pex.spice] $b/$kind/$c/
        if {$kind eq "cells"} { file copy [file join $::tl::build cells $c $c.lef] $b/cells/$c/ }
        foreach corner [char::corners] {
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
lassign [char::corners] typ slow

gate "kitcompare passes on copies of the build's results, every kit figure re-simulated within its limits" {
    set b [kit_build copy_pass]
    set out [tl::expect_pass "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {VERDICT: pass kitcompare} $out]} { fail "no pass verdict: $out" }
    check_report [tl::read_file $b/reports/comparison.md] 1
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

fault "kitcompare: kit results made from another netlist than the one flow/resim.tcl would simulate fail" {
    set b [kit_build other_kit_netlist]
    set other $b/other.spice
    file copy $b/kit/$::kit/$::kit.pex.spice $other
    set fh [open $other a]; puts $fh "* one more line"; close $fh
    foreach corner [char::corners] {
        edit_results $b $::kit $corner "dict set r netlist [list [dict create path $other source given md5 [char::file_md5 $other]]]; return \$r"
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![string match "*is not the netlist its results were made from*" $out]} { fail "unexpected failure: $out" }
}
