# The scan-chain block gate (flow/block.tcl): the product block as the main build left it, and faults
# that each check must catch. ORFS, DRC and LVS are not re-run here: the tests read their reports, or
# judge damaged copies of them; only OpenSTA (about 0.3 s a run) is re-run, on copies in build/tests/.
source [file join $::tl::root flow sta.tcl]

namespace eval bt {
    variable build $::tl::build
}

# What the main build's block run read (flow/block.tcl writes build/block/inputs.txt).
proc bt::inputs {} {
    variable build
    set f [file join [block::work $build] inputs.txt]
    set d [string trim [tl::read_file $f]]
    foreach k {cells libs kit} {
        if {![dict exists $d $k]} { error "$f lacks $k" }
    }
    return $d
}

# Runs flow/sta.tcl into the scratch folder DIR on the product's inputs; ARGS override or add options.
# Returns {exit_code output}.
proc bt::sta {dir args} {
    variable build
    set in [inputs]
    set o [dict create -build $dir -results [block::results_dir $build] -libs [dict get $in libs] \
        -kit [dict get $in kit] -sdc [file join [block::work $build] [block::design].sdc]]
    foreach {k v} $args { dict set o $k $v }
    return [tl::run [info nameofexecutable] [file join $::tl::root flow sta.tcl] {*}$o]
}
proc bt::sta_pass {what dir args} {
    lassign [bt::sta $dir {*}$args] code out
    if {$code != 0} { error "$what: expected a pass, got exit $code:\n[string range $out end-1500 end]" }
    return $out
}
proc bt::sta_fail {what dir args} {
    lassign [bt::sta $dir {*}$args] code out
    if {$code == 0} { error "$what: expected a failure, the check passed:\n[string range $out end-1500 end]" }
    return $out
}
proc bt::expect_text {out pattern what} {
    if {![regexp -- $pattern $out]} { error "$what: the failure does not name its cause (/$pattern/):\n[string range $out end-1500 end]" }
}

# A copy of the specification with one limit set to VALUE; returns its path.
proc bt::spec_with_limits {dir changes} {
    set text [tl::read_file $spec::file]
    foreach {name value} $changes {
        set n [regsub -line "^\\| $name \\| \[^|\]+ \\|" $text "| $name | $value |" text]
        if {$n != 1} { error "limit $name not found once in the specification" }
    }
    set f [file join $dir spec.md]
    tl::write_file $f $text
    return $f
}

# The product's worst slacks from a fresh STA run in the scratch folder DIR: dict "corner check" -> row.
proc bt::product_rows {dir} {
    bt::sta_pass "STA on the product" $dir
    return [sta::timing_rows [file join $dir reports block timing.md]]
}

# Copies the routed netlist and SPEF into DIR/res (for damaged SPEF cases); returns DIR/res.
proc bt::results_copy {dir} {
    variable build
    set r [file join $dir res]
    file mkdir $r
    foreach f {6_final.v 6_final.spef} { file copy -force [file join [block::results_dir $build] $f] $r }
    return $r
}

# ---- the product ----------------------------------------------------------------------------------

gate "block gate passed in the main build (ORFS, DRC, LVS, STA)" {
    set res [file join $bt::build results]
    if {[file exists [file join $res block.fail]]} { fail "block.fail: [tl::read_file [file join $res block.fail]]" }
    tl::read_file [file join $res block.pass]
    set summary [tl::read_file [file join $bt::build reports block summary.txt]]
    foreach step {orfs drc lvs sta} {
        if {![regexp -line "^$step: pass " $summary]} { fail "summary.txt has no pass for $step:\n$summary" }
    }
}

gate "block DRC report of the main build is within drc_errors_max" {
    block::judge_drc [block::drc_report $bt::build] [block::design]
}

gate "block LVS log of the main build says the netlists match" {
    block::lvs_outcome [block::lvs_log $bt::build]
}

gate "block STA re-run on the main build's results passes at every corner" {
    set rows [bt::product_rows [tl::scratch product]]
    foreach c [block::corners] {
        foreach check {setup hold} {
            if {![dict exists $rows "$c $check"]} { fail "timing.md has no $check row at $c" }
            if {[dict get $rows "$c $check" verdict] ne "pass"} { fail "$check at $c: [dict get $rows "$c $check"]" }
        }
    }
}

gate "block timing.md of the main build names every corner and check" {
    set rows [sta::timing_rows [file join $bt::build reports block timing.md]]
    foreach c [block::corners] {
        foreach check {setup hold} {
            if {![dict exists $rows "$c $check"]} { fail "timing.md has no $check row at $c" }
        }
    }
}

# ---- slack limits: just past fails, just inside passes, one corner at a time ----------------------
# The report prints slacks to 0.1 ps (4 digits in ns): a limit one step above the worst slack is just
# past it, a limit equal to the worst slack is just inside.

foreach check {setup hold} {
    gate "block $check limits equal to the worst slack at every corner pass" [string map [list CHECK $check] {
        set d [tl::scratch CHECK_inside]
        set rows [bt::product_rows [file join $d product]]
        set changes {}
        foreach c [block::corners] {
            lappend changes block_CHECK_slack_min_$c [dict get $rows "$c CHECK" slack]
        }
        bt::sta_pass "CHECK limits at the worst slack" $d -spec [bt::spec_with_limits $d $changes]
    }]
    foreach c [block::corners] {
        fault "block $check limit just past the worst slack at $c fails while the other corners pass" \
            [string map [list CHECK $check CORNER $c] {
            set d [tl::scratch CHECK_past_CORNER]
            set rows [bt::product_rows [file join $d product]]
            set past [format %.4f [expr {[dict get $rows "CORNER CHECK" slack] + 0.0001}]]
            set out [bt::sta_fail "CHECK limit past at CORNER" $d \
                -spec [bt::spec_with_limits $d [list block_CHECK_slack_min_CORNER $past]]]
            bt::expect_text $out "CHECK slack \\S+ ns at CORNER below the limit $past" "CHECK at CORNER"
            set got [sta::timing_rows [file join $d reports block timing.md]]
            foreach other [block::corners] {
                set want [expr {$other eq "CORNER" ? "FAIL" : "pass"}]
                if {[dict get $got "$other CHECK" verdict] ne $want} {
                    fail "CHECK at $other: verdict [dict get $got "$other CHECK" verdict], expected $want"
                }
            }
        }]
    }
}

# ---- damaged inputs ---------------------------------------------------------------------------------

fault "block STA fails on a SPEF with one net's parasitics removed" {
    set d [tl::scratch spef_net_removed]
    set r [bt::results_copy $d]
    set f [file join $r 6_final.spef]
    set text [tl::read_file $f]
    # Cut the first *D_NET ... *END block.
    set i [string first "\n*D_NET " $text]
    set j [string first "\n*END\n" $text $i]
    if {$i < 0 || $j < 0} { fail "no *D_NET ... *END block in the SPEF" }
    tl::write_file $f "[string range $text 0 $i][string range $text [expr {$j + 6}] end]"
    set out [bt::sta_fail "one net without parasitics" $d -results $r]
    bt::expect_text $out {without full parasitics} "net removed"
}

fault "block STA fails on a truncated SPEF" {
    set d [tl::scratch spef_truncated]
    set r [bt::results_copy $d]
    set f [file join $r 6_final.spef]
    set text [tl::read_file $f]
    tl::write_file $f [string range $text 0 [expr {[string length $text] / 2}]]
    bt::sta_fail "truncated SPEF" $d -results $r
}

fault "block STA fails on a garbled SPEF" {
    set d [tl::scratch spef_garbled]
    set r [bt::results_copy $d]
    set f [file join $r 6_final.spef]
    set text [tl::read_file $f]
    set i [string first "*D_NET" $text]
    if {$i < 0} { fail "no *D_NET in the SPEF" }
    tl::write_file $f "[string range $text 0 [expr {$i - 1}]]*D_NET %%garbled%% ??\n[string range $text $i end]"
    bt::sta_fail "garbled SPEF" $d -results $r
}

fault "block STA fails on a missing SPEF" {
    set d [tl::scratch spef_missing]
    set r [bt::results_copy $d]
    file delete [file join $r 6_final.spef]
    set out [bt::sta_fail "missing SPEF" $d -results $r]
    bt::expect_text $out {missing SPEF} "missing SPEF"
}

foreach c [block::corners] {
    fault "block STA fails when the project's Liberty of $c is missing" [string map [list CORNER $c] {
        set d [tl::scratch liberty_missing_CORNER]
        set libs [file join $d lib]
        file mkdir $libs
        foreach other [block::corners] {
            if {$other ne "CORNER"} { file copy [block::project_liberty [dict get [bt::inputs] libs] $other] $libs }
        }
        set out [bt::sta_fail "missing Liberty" $d -libs $libs]
        bt::expect_text $out {missing project Liberty \(CORNER\)} "missing Liberty"
    }]
}

fault "block STA fails when sta is not on PATH" {
    set d [tl::scratch no_sta]
    # A PATH that holds the usual system tools and not the folder of sta.
    set stadir [file dirname [lindex [auto_execok sta] 0]]
    set keep {}
    foreach p [split $::env(PATH) :] { if {$p ne $stadir && ![file executable [file join $p sta]]} { lappend keep $p } }
    set old $::env(PATH)
    set ::env(PATH) [join $keep :]
    set code [catch {bt::sta $d} res]
    set ::env(PATH) $old
    if {$code} { fail $res }
    lassign $res rc out
    if {$rc == 0} { fail "STA passed without sta on PATH" }
    bt::expect_text $out {tool 'sta' is not on PATH} "missing sta"
}

fault "block STA fails for a kit named nokit" {
    set d [tl::scratch nokit]
    set out [bt::sta_fail "kit nokit" $d -kit nokit]
    bt::expect_text $out {kit 'nokit' not found} "nokit"
}

fault "block gate fails for a kit named nokit before running ORFS" {
    set d [tl::scratch gate_nokit]
    # The cell folder is empty too, so that a kit check that let nokit through could not start ORFS.
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow block.tcl] -build $d -kit nokit \
        -cells [file join $d none] -libs [file join $d none]] code out
    if {$code == 0} { fail "the gate passed" }
    set why [tl::read_file [file join $d results block.fail]]
    if {![string match "*kit 'nokit' not found*" $why]} { fail "block.fail does not name the kit: $why" }
}

fault "block STA fails on a timing report line it cannot parse" {
    set lines [list "max_delay/setup group core_clk" "" "Endpoint Delay Delay Slack" \
        "q\[0\] (output) 3.2000 0.5000 2.7000 (MET)" "q\[1\] (output) 3.2000 0.5000 two (MET)"]
    if {![catch {sta::parse_checks $lines} msg]} { fail "an unparsed slack was accepted" }
}

fault "block STA fails on OpenSTA output that stops before its end" {
    set p [sta::split_output "@@ section annotation\nFound 0 unannotated drivers.\n"]
    if {![llength [dict get $p problems]]} { fail "output without '@@ done' raised no problem" }
}

fault "block LVS check fails on a truncated LVS log" {
    set d [tl::scratch lvs_truncated]
    set src [block::lvs_log $bt::build]
    set text [tl::read_file $src]
    set i [string first "Congratulations" $text]
    if {$i < 0} { fail "the product log has no verdict to cut" }
    set f [file join $d lvs.log]
    tl::write_file $f [string range $text 0 [expr {$i - 200}]]
    if {![catch {block::lvs_outcome $f} msg]} { fail "a truncated LVS log passed" }
    if {![string match "*no LVS verdict*" $msg]} { fail "unexpected reason: $msg" }
}

fault "block LVS check fails on a log that says the netlists don't match" {
    set d [tl::scratch lvs_mismatch]
    set text [tl::read_file [block::lvs_log $bt::build]]
    set f [file join $d lvs.log]
    tl::write_file $f [string map {"Congratulations! Netlists match." "ERROR : Netlists don't match"} $text]
    if {![catch {block::lvs_outcome $f} msg]} { fail "a mismatch log passed" }
}

fault "block LVS check fails on a missing LVS log" {
    if {![catch {block::lvs_outcome [file join [tl::scratch lvs_missing] none.log]}]} { fail "a missing log passed" }
}

fault "block DRC check fails on a report with one item" {
    set d [tl::scratch drc_one_item]
    set text [tl::read_file [block::drc_report $bt::build]]
    set item "<item>\n   <tags/>\n   <category>M1.b</category>\n   <cell>[block::design]</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (1,1;2,1)/(1,1.1;2,1.1)</value>\n   </values>\n  </item>"
    if {[regsub {<items>\s*</items>} $text "<items>\n  $item\n </items>" text] != 1
        && [regsub {<items\s*/>} $text "<items>\n  $item\n </items>" text] != 1} {
        fail "the product report has no empty items section to plant into"
    }
    set f [file join $d one.lyrdb]
    tl::write_file $f $text
    if {[llength [drc::read_lyrdb $f]] != 1} { fail "the planted item was not counted" }
    if {![catch {block::judge_drc $f [block::design]} msg]} { fail "a report with one item passed" }
}

fault "block DRC check fails on a truncated report" {
    set d [tl::scratch drc_truncated]
    set text [tl::read_file [block::drc_report $bt::build]]
    set f [file join $d cut.lyrdb]
    tl::write_file $f [string range $text 0 [expr {[string length $text] - 40}]]
    if {![catch {block::judge_drc $f [block::design]}]} { fail "a truncated report passed" }
}

fault "block DRC check fails on a missing report" {
    if {![catch {block::judge_drc [file join [tl::scratch drc_missing] none.lyrdb] [block::design]}]} {
        fail "a missing report passed"
    }
}

# ---- worst-slack selection on made-up inputs, both orders -----------------------------------------

fault "block worst slack is the least of unequal slacks, in both orders" {
    set a [dict create endpoint a slack 0.5]
    set b [dict create endpoint b slack -0.2]
    set c [dict create endpoint c slack 1.5]
    foreach order [list [list $a $b $c] [list $c $b $a] [list $b $a $c] [list $a $c $b]] {
        set w [sta::worst $order]
        if {[dict get $w endpoint] ne "b"} { fail "worst of [lmap e $order {dict get $e slack}] gave [dict get $w slack]" }
    }
}

fault "block worst slack from a made-up report, both orders, drives the verdict" {
    set head [list "max_delay/setup group core_clk" "" "                 Required  Actual" \
        "Endpoint           Delay   Delay   Slack" "------------------------------------"]
    set hi "q\[0\] (output)    3.2000  0.5000  2.7000 (MET)"
    set lo "stage\[1\].flop/D (sg13g2_dfrbpq_1)    4.0000  4.1000  -0.1000 (VIOLATED)"
    foreach rows [list [list $hi $lo] [list $lo $hi]] {
        set w [sta::worst [sta::parse_checks [concat $head $rows]]]
        if {[dict get $w slack] != -0.1} { fail "worst of 2.7 and -0.1 gave [dict get $w slack]" }
    }
}
