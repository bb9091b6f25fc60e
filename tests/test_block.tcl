# The scan-chain block gate (flow/block.tcl) and its timing (flow/sta.tcl): the product block as the main
# build left it, and faults that each check must catch. ORFS, DRC and LVS are not re-run here: the tests
# read their reports, or judge damaged copies of them; flow/block.tcl runs only where it stops before
# ORFS (an emptied table, -spec without a scratch folder). OpenSTA is re-run into folders under
# build/tests/, by flow/sta.tcl and by scripts written here (each corner alone).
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
# Returns {exit_code output}. bt::sta_at runs the flow/sta.tcl of another source tree SRC.
proc bt::sta {dir args} { return [bt::sta_at $::tl::root $dir {*}$args] }
proc bt::sta_at {src dir args} {
    variable build
    set in [inputs]
    set o [dict create -build $dir -results [block::results_dir $build] -libs [dict get $in libs] \
        -kit [dict get $in kit] -sdc [file join [block::work $build] [block::design].sdc]]
    foreach {k v} $args { dict set o $k $v }
    return [tl::run [info nameofexecutable] [file join $src flow sta.tcl] {*}$o]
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
    foreach c [spec::corners] {
        foreach check {setup hold} {
            if {![dict exists $rows "$c $check"]} { fail "timing.md has no $check row at $c" }
            if {[dict get $rows "$c $check" verdict] ne "pass"} { fail "$check at $c: [dict get $rows "$c $check"]" }
        }
    }
}

gate "block timing.md of the main build names every corner and check" {
    set rows [sta::timing_rows [file join $bt::build reports block timing.md]]
    foreach c [spec::corners] {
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
        foreach c [spec::corners] {
            lappend changes block_CHECK_slack_min_$c [dict get $rows "$c CHECK" slack]
        }
        bt::sta_pass "CHECK limits at the worst slack" $d -spec [bt::spec_with_limits $d $changes]
    }]
    foreach c [spec::corners] {
        fault "block $check limit just past the worst slack at $c fails while the other corners pass" \
            [string map [list CHECK $check CORNER $c] {
            set d [tl::scratch CHECK_past_CORNER]
            set rows [bt::product_rows [file join $d product]]
            set past [format %.4f [expr {[dict get $rows "CORNER CHECK" slack] + 0.0001}]]
            set out [bt::sta_fail "CHECK limit past at CORNER" $d \
                -spec [bt::spec_with_limits $d [list block_CHECK_slack_min_CORNER $past]]]
            bt::expect_text $out "CHECK slack \\S+ ns at CORNER below the limit $past" "CHECK at CORNER"
            set got [sta::timing_rows [file join $d reports block timing.md]]
            foreach other [spec::corners] {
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
    set out [bt::sta_fail "truncated SPEF" $d -results $r]
    bt::expect_text $out {STA: fail OpenSTA error: Error: \d+ \S+6_final.spef line \d+, syntax error} "truncated SPEF"
}

fault "block STA fails on a garbled SPEF" {
    set d [tl::scratch spef_garbled]
    set r [bt::results_copy $d]
    set f [file join $r 6_final.spef]
    set text [tl::read_file $f]
    set i [string first "*D_NET" $text]
    if {$i < 0} { fail "no *D_NET in the SPEF" }
    tl::write_file $f "[string range $text 0 [expr {$i - 1}]]*D_NET %%garbled%% ??\n[string range $text $i end]"
    set out [bt::sta_fail "garbled SPEF" $d -results $r]
    bt::expect_text $out {STA: fail OpenSTA error: Error: \d+ \S+6_final.spef line \d+, syntax error} "garbled SPEF"
}

fault "block STA fails on a missing SPEF" {
    set d [tl::scratch spef_missing]
    set r [bt::results_copy $d]
    file delete [file join $r 6_final.spef]
    set out [bt::sta_fail "missing SPEF" $d -results $r]
    bt::expect_text $out {missing SPEF} "missing SPEF"
}

foreach c [spec::corners] {
    fault "block STA fails when the project's Liberty of $c is missing" [string map [list CORNER $c] {
        set d [tl::scratch liberty_missing_CORNER]
        set libs [file join $d lib]
        file mkdir $libs
        foreach other [spec::corners] {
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
    if {![string match "unparsed line in timing report: q\\\[1\\\] (output)*two (MET)" $msg]} { fail "other reason: $msg" }
}

fault "block STA fails on OpenSTA output that stops before its end" {
    set p [sta::split_output "@@ section annotation\nFound 0 unannotated drivers.\n"]
    if {[dict get $p problems] ne [list "OpenSTA did not reach the end of its script (crash or truncated output)"]} {
        fail "output without '@@ done': problems {[dict get $p problems]}"
    }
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
    if {![string match "netlists don't match*" $msg]} { fail "other reason: $msg" }
}

fault "block LVS check fails on a missing LVS log" {
    if {![catch {block::lvs_outcome [file join [tl::scratch lvs_missing] none.log]} msg]} { fail "a missing log passed" }
    if {![string match "missing LVS log: *none.log" $msg]} { fail "other reason: $msg" }
}

fault "block DRC check fails on a report with one item past drc_errors_max" {
    set d [tl::scratch drc_one_item]
    set text [tl::read_file [block::drc_report $bt::build]]
    set past [expr {int([spec::limit drc_errors_max]) + 1}]
    set item "<item>\n   <tags/>\n   <category>M1.b</category>\n   <cell>[block::design]</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (1,1;2,1)/(1,1.1;2,1.1)</value>\n   </values>\n  </item>"
    set items [join [lrepeat $past $item] "\n  "]
    if {[regsub {<items>\s*</items>} $text "<items>\n  $items\n </items>" text] != 1
        && [regsub {<items\s*/>} $text "<items>\n  $items\n </items>" text] != 1} {
        fail "the product report has no empty items section to plant into"
    }
    set f [file join $d past.lyrdb]
    tl::write_file $f $text
    if {[llength [drc::read_lyrdb $f]] != $past} { fail "the $past planted items were not counted" }
    if {![catch {block::judge_drc $f [block::design]} msg]} { fail "a report with $past items passed" }
    if {![string match "DRC: $past errors on the routed block (limit drc_errors_max *" $msg]} { fail "other reason: $msg" }
}

fault "block DRC check fails on a truncated report" {
    set d [tl::scratch drc_truncated]
    set text [tl::read_file [block::drc_report $bt::build]]
    set f [file join $d cut.lyrdb]
    tl::write_file $f [string range $text 0 [expr {[string length $text] - 40}]]
    if {![catch {block::judge_drc $f [block::design]} msg]} { fail "a truncated report passed" }
    if {![string match "*cut.lyrdb does not end with </report-database>*" $msg]} { fail "other reason: $msg" }
}

fault "block DRC check fails on a missing report" {
    if {![catch {block::judge_drc [file join [tl::scratch drc_missing] none.lyrdb] [block::design]} msg]} {
        fail "a missing report passed"
    }
    if {![string match "missing report: *none.lyrdb" $msg]} { fail "other reason: $msg" }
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


# ---- the verdict of a made-up report: at the limit passes, one printed step past fails -------------
# sta::judge on OpenSTA output written here: every corner and check of the specification, each limit
# read from it. The report prints 4 decimals (-digits 4): one step of the last digit is 0.0001 ns.

namespace eval bt { variable step 0.0001 }

# One `report_checks -format end` section with the endpoints ROWS {name slack ...}, as OpenSTA prints it.
proc bt::section_lines {check rows} {
    set kind [expr {$check eq "setup" ? "max_delay/setup" : "min_delay/hold"}]
    set l [list "$kind group core_clk" "" "                                      Required    Actual" \
        "Endpoint                                 Delay     Delay     Slack" [string repeat - 66]]
    foreach {ep slack} $rows {
        lappend l [format "%s (sg13g2_dfrbpq_1)    %.4f    %.4f    %.4f (%s)" $ep 4.0 [expr {4.0 - $slack}] \
            $slack [expr {$slack < 0 ? "VIOLATED" : "MET"}]]
    }
    return $l
}

# The three-state arcs as the tests know them: name -> {enable pin edge, output edge, label}, the enable
# pin of the pins table turning the output off at 1 (so enable is its fall), a disable's 0->Z timed as the
# output's rise and 1->Z as its fall (the specification's Liberty form).
namespace eval bt {
    variable ts_arcs {
        enable_rise  {fall rise "enable Z->1"}
        enable_fall  {fall fall "enable Z->0"}
        disable_rise {rise rise "disable 0->Z"}
        disable_fall {rise fall "disable 1->Z"}
    }
}
# The cells of the pins table with a three_state input, read here from the specification: {cell enable output}.
proc bt::ts_cells {} {
    set out {}
    foreach cell [spec::cells] {
        set row [spec::cell_row $cell]
        if {[dict get $row three_state] eq ""} continue
        regexp {^\s*(\S+)\s*=} [dict get $row function] -> o
        lappend out [list $cell [dict get $row three_state] $o]
    }
    if {![llength $out]} { error "the pins table has no three-state cell" }
    return $out
}

# One path of `report_checks -format full -fields {input_pins}` as OpenSTA prints it, written here: from the
# input port obs_sel through INST/EN of CELL at EN_EDGE and INST/OUT at OUT_EDGE (rise/fall) to obs[3].
proc bt::ts_path_lines {corner cell inst en out en_edge out_edge {slack 1.5406}} {
    set m [dict create rise ^ fall v]
    set e [dict get $m $en_edge]; set z [dict get $m $out_edge]
    return [list "Startpoint: obs_sel (input port clocked by core_clk)" "Endpoint: obs\[3\] (output port clocked by core_clk)" \
        "Path Group: core_clk" "Path Type: max" "Corner: $corner" "" \
        "    Delay      Time   Description" [string repeat - 61] \
        "   0.0000    0.0000   clock core_clk (rise edge)" "   0.0000    0.0000   clock network delay (propagated)" \
        "   0.8000    0.8000 ^ input external delay" "   0.0000    0.8000 ^ obs_sel (in)" \
        "   0.1626    0.9626 ^ input25/X (sg13g2_buf_1)" \
        "   0.0025    1.4107 $e $inst/$en ($cell)" "   0.2482    1.6589 $z $inst/$out ($cell)" \
        "   0.0005    1.6594 $z obs\[3\] (out)" "             1.6594   data arrival time" "" \
        "   4.0000    4.0000   clock core_clk (rise edge)" "   0.0000    4.0000   clock network delay (propagated)" \
        "   0.0000    4.0000   clock reconvergence pessimism" "  -0.8000    3.2000   output external delay" \
        "             3.2000   data required time" [string repeat - 61] "             3.2000   data required time" \
        "            -1.6594   data arrival time" [string repeat - 61] "             $slack   slack (MET)" "" ""]
}

# Split OpenSTA output as sta::split_output returns it: every corner and check of the specification with
# two endpoints well inside the limit, every three-state arc of every three-state cell at every corner
# with a path through an instance of that cell (bt::ts_path_lines), the annotation counts UNANNOTATED and
# PARTIAL, and SECTIONS ("check corner" -> rows; "three_state corner cell arc" -> lines) put in place of
# the defaults ("" drops the section).
proc bt::made_up {sections {unannotated 0} {partial 0}} {
    set s [dict create annotation [list "Found $unannotated unannotated drivers." \
        "Found $partial partially unannotated drivers."] check_setup {}]
    foreach c [spec::corners] {
        foreach check {setup hold} {
            set limit [spec::limit block_${check}_slack_min_$c]
            set rows [list far [expr {$limit + 2.0}] near [expr {$limit + 1.0}]]
            if {[dict exists $sections "$check $c"]} { set rows [dict get $sections "$check $c"] }
            if {$rows eq ""} continue
            dict set s "$check $c" [bt::section_lines $check $rows]
        }
    }
    foreach c [spec::corners] {
        foreach t [bt::ts_cells] {
            lassign $t cell en out
            foreach {arc edges} $bt::ts_arcs {
                set name "three_state $c $cell $arc"
                set lines [bt::ts_path_lines $c $cell "bus\[3\].drv" $en $out {*}[lrange $edges 0 1]]
                if {[dict exists $sections $name]} { set lines [dict get $sections $name] }
                if {$lines eq ""} continue
                dict set s $name $lines
            }
        }
    }
    return [dict create cmds {} sections $s problems {}]
}

# The verdict rows of sta::judge as dict "corner check" -> {slack endpoint verdict}.
proc bt::verdict_rows {verdict} {
    set out {}
    foreach r [dict get $verdict rows] {
        lassign $r c check s limit ep n v
        dict set out "$c $check" [dict create slack $s endpoint $ep verdict $v]
    }
    return $out
}

gate "block verdict of a made-up report: worst slack at the limit passes, at every corner and check, both orders" {
    foreach c [spec::corners] {
        foreach check {setup hold} {
            set limit [spec::limit block_${check}_slack_min_$c]
            set at [format %.4f $limit]
            set inside [format %.4f [expr {$limit + 0.5}]]
            foreach rows [list [list worst $at other $inside] [list other $inside worst $at]] {
                set v [sta::judge [bt::made_up [dict create "$check $c" $rows]]]
                if {[llength [dict get $v failures]]} { fail "$check at $c, slack $at at the limit $limit: [dict get $v failures]" }
                set got [bt::verdict_rows $v]
                if {[dict size $got] != 2 * [llength [spec::corners]]} { fail "judged [dict size $got] corner-checks" }
                set r [dict get $got "$c $check"]
                if {[dict get $r slack] != $limit || [dict get $r endpoint] ne "worst" || [dict get $r verdict] ne "pass"} {
                    fail "$check at $c, endpoints in order {$rows}: row $r, expected slack $at at endpoint worst, pass"
                }
            }
        }
    }
}

foreach c [spec::corners] {
    foreach check {setup hold} {
        fault "block verdict of a made-up report: $check slack one printed step past the limit at $c fails, the rest passing, both orders" \
            [string map [list CHECK $check CORNER $c] {
            set limit [spec::limit block_CHECK_slack_min_CORNER]
            set past [format %.4f [expr {$limit - $bt::step}]]
            set inside [format %.4f [expr {$limit + 0.5}]]
            foreach rows [list [list worst $past other $inside] [list other $inside worst $past]] {
                set v [sta::judge [bt::made_up [dict create "CHECK CORNER" $rows]]]
                set f [dict get $v failures]
                if {[llength $f] != 1 || ![regexp "^CHECK slack $past ns at CORNER below the limit \\S+ ns \\(worst\\)$" [lindex $f 0]]} {
                    fail "endpoints in order {$rows}: failures {$f}, expected one naming CHECK at CORNER"
                }
                dict for {key r} [bt::verdict_rows $v] {
                    set want [expr {$key eq "CORNER CHECK" ? "FAIL" : "pass"}]
                    if {[dict get $r verdict] ne $want} { fail "endpoints in order {$rows}: $key verdict [dict get $r verdict], expected $want" }
                }
            }
        }]
        fault "block verdict of a made-up report without the $check section of $c fails" [string map [list CHECK $check CORNER $c] {
            set f [dict get [sta::judge [bt::made_up [dict create "CHECK CORNER" ""]]] failures]
            if {$f ne [list "no CHECK report at corner CORNER"]} { fail "failures {$f}, expected the missing CHECK report at CORNER" }
        }]
    }
}

gate "block verdict of a made-up report: unannotated or partially annotated drivers at block_unannotated_nets_max pass" {
    set max [spec::limit block_unannotated_nets_max]
    foreach {u p} [list $max 0 0 $max] {
        set f [dict get [sta::judge [bt::made_up {} $u $p]] failures]
        if {[llength $f]} { fail "$u unannotated, $p partial: $f" }
    }
}
foreach term {unannotated partial} {
    fault "block verdict of a made-up report: $term drivers one past block_unannotated_nets_max fail" [string map [list TERM $term] {
        set past [expr {int([spec::limit block_unannotated_nets_max]) + 1}]
        set counts [expr {"TERM" eq "unannotated" ? [list $past 0] : [list 0 $past]}]
        set f [dict get [sta::judge [bt::made_up {} {*}$counts]] failures]
        if {[llength $f] != 1 || ![string match "$past drivers without full parasitics*" [lindex $f 0]]} {
            fail "counts $counts: failures {$f}"
        }
    }]
}

# ---- the parsers on a real OpenSTA report -----------------------------------------------------------
# tests/fixtures/block_sta_report.txt: the output of flow/sta.tcl's OpenSTA run on the routed block of three
# chains (its origin in the fixtures table of tests/fixtures/README.md). The worst slack and the endpoint
# count of each section are counted here from the text itself.

gate "block report parsers on a real OpenSTA report: worst slack, its endpoint and the endpoint count of each section" {
    set text [tl::read_file [file join $::tl::root tests fixtures block_sta_report.txt]]
    set parsed [sta::split_output $text]
    if {[llength [dict get $parsed problems]]} { fail "problems: [dict get $parsed problems]" }
    set n 0
    foreach chunk [lrange [regexp -all -inline {@@ section (?:setup|hold) \S+\n(?:[^@]|@(?!@))*} $text] 0 end] {
        regexp {^@@ section (\S+ \S+)\n} $chunk -> name
        set slacks [lmap {- ep s} [regexp -all -inline -line {^(\S+) \([^)]*\)\s+\S+\s+\S+\s+(-?[0-9.]+) \((?:MET|VIOLATED)\)$} $chunk] {list $s $ep}]
        set least [lindex [lsort -real -index 0 $slacks] 0]
        set entries [sta::parse_checks [dict get $parsed sections $name]]
        set w [sta::worst $entries]
        if {[llength $entries] != [llength $slacks]} { fail "$name: parsed [llength $entries] endpoints, the text has [llength $slacks]" }
        if {[dict get $w slack] != [lindex $least 0] || [dict get $w endpoint] ne [lindex $least 1]} {
            fail "$name: parsed worst [dict get $w slack] at [dict get $w endpoint], the text's least is $least"
        }
        incr n
    }
    set want [expr {2 * [llength [spec::corners]]}]
    if {$n != $want} { fail "the fixture has $n timing sections, the specification names $want" }
    set ann [sta::parse_annotation [dict get $parsed sections annotation]]
    if {[dict get $ann unannotated] != 0 || [dict get $ann partial] != 0} { fail "annotation counts $ann, the text says 0 and 0" }
}

# ---- each corner timed on its own SPEF reading ------------------------------------------------------
# OpenSTA reduces a net's parasitics with the pin capacitances of the Liberty the SPEF is read for. A run
# written here for one corner alone (no define_corners: its Liberty, the netlist, the SDC and the SPEF,
# report_worst_slack at the report's 4 digits) must give the sign-off report's worst slack at that corner.

# The first lines (from 1) of the timing groups of TYPE in TEXT, found here.
proc bt::group_lines {text type} {
    set lines [split $text \n]
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![string match "*timing () \{*" [lindex $lines $i]]} continue
        for {set j [expr {$i + 1}]} {$j < [llength $lines] && $j < $i + 6} {incr j} {
            if {[regexp "timing_type : $type;" [lindex $lines $j]]} { lappend out [expr {$i + 1}]; break }
        }
    }
    return $out
}

# Worst setup and hold slack of CORNER alone, from the main build's routed block: dict setup/hold -> ns.
proc bt::single_corner {dir corner} {
    variable build
    set in [inputs]
    set libname [spec::value corners $corner kit_liberty]
    set r [block::results_dir $build]
    set lines [list \
        [list read_liberty [file join $::env(PDK_ROOT) [dict get $in kit] libs.ref sg13g2_stdcell lib $libname]] \
        [list read_liberty [file join [dict get $in libs] [string map {sg13g2_stdcell etchmux_stdcell} $libname]]] \
        [list read_verilog [file join $r 6_final.v]] \
        [list link_design [block::design]] \
        [list read_sdc [file join [block::work $build] [block::design].sdc]] \
        {set_propagated_clock [all_clocks]} \
        [list read_spef [file join $r 6_final.spef]] \
        {report_worst_slack -max -digits 4} \
        {report_worst_slack -min -digits 4}]
    set f [file join $dir single_$corner.tcl]
    tl::write_file $f "[join $lines \n]\n"
    lassign [tl::run sta -no_init -exit $f] code out
    if {$code != 0} { error "OpenSTA on $corner alone exited $code:\n[string range $out end-1500 end]" }
    # The one warning of the specification's Liberty form (liberty table, row three_state_arcs), taken as
    # flow/sta.tcl takes it: OpenSTA's 1210, no transition table, at the first line of a
    # three_state_disable group of the project's Liberty (the lines found here, bt::group_lines), and at
    # no other line; any other warning or error fails the run.
    set plib [file join [dict get $in libs] [string map {sg13g2_stdcell etchmux_stdcell} $libname]]
    set allowed [bt::group_lines [tl::read_file $plib] three_state_disable]
    foreach line [regexp -all -inline -line {^(?:Warning|Error)\M.*$} $out] {
        if {[regexp {^Warning 1210: (\S+) line (\d+), missing (rise|fall)_transition\.$} $line -> wf wn]
                && [file normalize $wf] eq [file normalize $plib] && $wn in $allowed} continue
        error "OpenSTA on $corner alone: $line"
    }
    set got {}
    foreach {- m s} [regexp -all -inline -line {^worst slack (max|min) (-?[0-9.]+)$} $out] {
        dict set got [expr {$m eq "max" ? "setup" : "hold"}] $s
    }
    if {[dict size $got] != 2} { error "OpenSTA on $corner alone printed no worst slack for both checks:\n$out" }
    return $got
}

# Compares the worst slacks of a timing.md (read here from its table) with a run of each corner alone;
# an error lists every corner and check that differs.
proc bt::compare_per_corner {timing dir} {
    set text [tl::read_file $timing]
    set rows {}
    foreach {- c check s} [regexp -all -inline -line {^\| (\S+) \| (setup|hold) \| (-?[0-9.]+) \|} $text] { dict set rows "$c $check" $s }
    set bad {}
    foreach c [spec::corners] {
        set alone [bt::single_corner $dir $c]
        foreach check {setup hold} {
            if {![dict exists $rows "$c $check"]} { lappend bad "$c $check: not in $timing"; continue }
            set signoff [dict get $rows "$c $check"]
            if {$signoff != [dict get $alone $check]} { lappend bad "$c $check: sign-off $signoff ns, $c alone [dict get $alone $check] ns" }
        }
    }
    if {[llength $bad]} { error "worst slack differs from the single-corner runs: [join $bad {; }]" }
}

gate "block STA: the worst setup and hold slack of every corner equals a run of that corner alone" {
    bt::compare_per_corner [file join $bt::build reports block timing.md] [tl::scratch per_corner]
}

fault "block STA with the SPEF read once for all corners (patch sta-single-spef) differs from the single-corner runs" {
    set src [tl::source_copy sta_single_spef]
    tl::apply_patch sta-single-spef.patch $src
    set d [tl::scratch sta_single_spef_run]
    lassign [bt::sta_at $src $d] code out
    set log [tl::read_file [file join $d reports block sta.log]]
    if {[llength [regexp -all -line {^@@ cmd read_spef } $log]] != 1} { fail "the patched run did not read the SPEF once" }
    if {![catch {bt::compare_per_corner [file join $d reports block timing.md] $d} msg]} {
        fail "the comparison passed on a single SPEF reading"
    }
    if {![regexp {slow (setup|hold): sign-off} $msg]} { fail "the comparison failed for another reason: $msg" }
}

# ---- the tables the block and STA read, emptied -----------------------------------------------------

# The specification with the row of the limit NAME removed.
proc bt::spec_without_limit {file name} {
    set text [tl::read_file $file]
    if {[regsub -line "^\\| $name \\|\[^\n\]*\n" $text {} text] != 1} { error "limit $name not found once" }
    return $text
}

# The reason each emptied table must give: one check per table (spec::cells, spec::corners, sdc::values,
# and the block's own for the limits).
set bt::empty_reason [dict create \
    pins    "the specification's pins table lists no cell" \
    corners "the specification's corners table lists no corner" \
    sdc     "the specification's sdc table is empty" \
    limits  "the specification's limits table is empty"]

foreach table {pins corners sdc limits} {
    fault "block gate fails before ORFS when the specification's $table table is empty" [string map [list TABLE $table REASON [dict get $bt::empty_reason $table]] {
        set src [tl::source_copy block_empty_TABLE]
        tl::empty_table [file join $src docs spec.md] TABLE
        set d [tl::scratch block_empty_TABLE_run]
        # FLOW_HOME names no ORFS: a check that let the table through could not start ORFS either.
        lassign [tl::run env FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $src flow block.tcl] \
            -build $d] code out
        if {$code != 1} { fail "exit $code, expected 1:\n$out" }
        set why [tl::read_file [file join $d results block.fail]]
        if {[string first "REASON" $why] < 0} { fail "block.fail does not name the table (REASON): $why" }
        # Named once: one check per table.
        if {[llength [regexp -all -inline {TABLE table} $why]] != 1} { fail "block.fail names the TABLE table more than once: $why" }
        if {[file exists [file join $d block orfs]] || [file exists [file join $d block orfs.log]]} { fail "ORFS was started" }
    }]
}

foreach table {corners limits} {
    fault "block STA fails when the specification's $table table is empty" [string map [list TABLE $table REASON [dict get $bt::empty_reason $table]] {
        set d [tl::scratch sta_empty_TABLE]
        set spec [file join $d spec.md]
        file copy $spec::file $spec
        tl::empty_table $spec TABLE
        set out [bt::sta_fail "empty TABLE" $d -spec $spec]
        bt::expect_text $out {STA: fail specification: REASON$} "empty TABLE"
        if {[file exists [file join $d reports block sta.log]]} { fail "OpenSTA ran on an empty TABLE table" }
    }]
}

fault "block STA fails when the specification lacks a limit it judges by (each slack limit, the annotation limit)" {
    set names [list block_unannotated_nets_max]
    foreach c [spec::corners] { foreach check {setup hold} { lappend names block_${check}_slack_min_$c } }
    set missed {}
    foreach name $names {
        set d [tl::scratch sta_without_$name]
        set spec [file join $d spec.md]
        tl::write_file $spec [bt::spec_without_limit $spec::file $name]
        lassign [bt::sta $d -spec $spec] code out
        if {$code == 0} { lappend missed "$name (passed)" } elseif {![string match "*has no row '$name'*" $out]} { lappend missed "$name (other reason)" }
    }
    if {[llength $missed]} { fail "not caught: $missed" }
}

# ---- -spec narrows the check: never the product's reports or verdict ------------------------------

# Size, time and text of every file the block gate and flow/sta.tcl write in the main build.
proc bt::product_snapshot {} {
    variable build
    set files [concat [glob -nocomplain -directory [file join $build reports block] *] \
        [glob -nocomplain -directory [file join $build results] block.*] [list [file join [block::work $build] inputs.txt]]]
    set snap {}
    foreach f [lsort $files] {
        if {![file isfile $f]} continue
        dict set snap $f [list [file size $f] [file mtime $f] [tl::read_file $f]]
    }
    if {![dict size $snap]} { error "no product files of the block in $build" }
    return $snap
}
proc bt::same_snapshot {before what} {
    set after [bt::product_snapshot]
    if {$after ne $before} {
        set changed [lmap f [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
            if {[dict exists $before $f] && [dict exists $after $f] && [dict get $before $f] eq [dict get $after $f]} continue
            set f
        }]
        error "$what changed the product's files: $changed"
    }
}

gate "block STA with -spec and no scratch folder stops (exit 2) and leaves the product's reports and verdict as they were" {
    set d [tl::scratch narrow_stop]
    set spec [file join $d spec.md]
    file copy $spec::file $spec
    set before [bt::product_snapshot]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow sta.tcl] -spec $spec] code out
    bt::same_snapshot $before "sta.tcl -spec"
    if {$code != 2} { fail "exit $code, expected 2:\n$out" }
    bt::expect_text $out {-spec narrow the check} "no scratch folder"
}

gate "block STA with -spec and -scratch DIR writes its reports under DIR only" {
    set d [tl::scratch narrow_scratch]
    set spec [file join $d spec.md]
    file copy $spec::file $spec
    set before [bt::product_snapshot]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow sta.tcl] -spec $spec -scratch $d] code out
    bt::same_snapshot $before "sta.tcl -spec -scratch"
    if {$code != 0} { fail "exit $code:\n$out" }
    foreach f {timing.md sta.log sta_run.tcl sta_loaded.sdc} { tl::read_file [file join $d reports block $f] }
}

gate "block gate with -spec and no scratch folder stops (exit 2) before any work" {
    set d [tl::scratch narrow_block]
    set spec [file join $d spec.md]
    file copy $spec::file $spec
    set before [bt::product_snapshot]
    lassign [tl::run env FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $::tl::root flow block.tcl] \
        -spec $spec] code out
    bt::same_snapshot $before "block.tcl -spec"
    if {$code != 2} { fail "exit $code, expected 2:\n$out" }
    bt::expect_text $out {-spec narrow the check} "no scratch folder"
}

# ---- progress while the block runs ------------------------------------------------------------------

gate "block stage printed the start and end of every ORFS stage, and of DRC, LVS and STA" {
    set log [tl::read_file [file join $bt::build logs block.log]]
    set stages [lmap f [lsort [glob -directory [block::logs_dir $bt::build] *.log]] {file rootname [file tail $f]}]
    if {![llength $stages]} { fail "ORFS wrote no stage log" }
    set missing {}
    foreach s $stages {
        foreach e {started finished} {
            if {![regexp -line "^block: ORFS: stage [string map {. \\.} $s] $e\\M" $log]} { lappend missing "ORFS $s $e" }
        }
    }
    foreach step {ORFS DRC LVS {STA (flow/sta.tcl)}} {
        foreach e {{started at} {ended at}} {
            if {[string first "block: $step: $e " $log] < 0} { lappend missing "$step $e" }
        }
    }
    if {[llength $missing]} { fail "not printed: $missing" }
}

gate "progress (gate::run_watched, the runner of block, drc and lvs): a command silent for longer than the interval gets a line each interval" {
    set d [tl::scratch progress]
    set f [file join $d quiet.tcl]
    tl::write_file $f [join [list "source [list [file join $::tl::root flow gate.tcl]]" \
        {set gate::heartbeat_ms 200} \
        "exit \[gate::run_watched {block: QUIET} [list [file join $d quiet.log]] {} sh -c {echo one; sleep 1; echo two}\]"] \n]
    lassign [tl::run [info nameofexecutable] $f] code out
    if {$code != 0} { fail "exit $code:\n$out" }
    set n [regexp -all -line {^block: QUIET: still running, \d+ s since the start, no news for [0-9.]+ s$} $out]
    if {$n < 3} { fail "$n progress lines in a 1 s silence at 0.2 s intervals:\n$out" }
    if {![regexp -line {^block: QUIET: started at \d\d:\d\d:\d\d$} $out]} { fail "no start line:\n$out" }
    if {![regexp -line {^block: QUIET: ended at \d\d:\d\d:\d\d after \d+ s, exit code 0$} $out]} { fail "no end line:\n$out" }
    # The command's output goes to the log, not to the progress lines (no filter given).
    if {[tl::read_file [file join $d quiet.log]] ne "one\ntwo\n"} { fail "the log holds '[tl::read_file [file join $d quiet.log]]'" }
    if {[regexp -line {^(one|two)$} $out]} { fail "the command's output was printed:\n$out" }
}

gate "progress (gate::run_watched): each line the filter names is printed, the others only logged; the exit code is returned" {
    set d [tl::scratch progress_filter]
    set f [file join $d filter.tcl]
    tl::write_file $f [join [list "source [list [file join $::tl::root flow gate.tcl]]" \
        {proc pick {line} { if {[regexp {^stage (\S+)$} $line -> s]} { return "stage $s seen" }; return "" }} \
        "exit \[gate::run_watched LOUD [list [file join $d loud.log]] pick sh -c {echo stage a; echo noise; echo stage b; exit 3}\]"] \n]
    lassign [tl::run [info nameofexecutable] $f] code out
    if {$code != 3} { fail "exit $code, expected the command's 3:\n$out" }
    set said [regexp -all -inline -line {^LOUD: stage \S+ seen$} $out]
    if {$said ne [list "LOUD: stage a seen" "LOUD: stage b seen"]} { fail "filtered lines printed: '$said':\n$out" }
    if {[string first noise $out] >= 0} { fail "a line the filter did not name was printed:\n$out" }
    if {![regexp -line {^LOUD: ended at \S+ after \d+ s, exit code 3$} $out]} { fail "the end line does not give exit code 3:\n$out" }
    if {[tl::read_file [file join $d loud.log]] ne "stage a\nnoise\nstage b\n"} { fail "the log holds '[tl::read_file [file join $d loud.log]]'" }
    lassign [tl::run [info nameofexecutable] << "source [list [file join $::tl::root flow gate.tcl]]; puts RC=\[gate::run_watched NONE [list [file join $d none.log]] {} [file join $d no_such_tool]\]"] code out
    if {![regexp -line {^RC=127$} $out] || ![regexp -line {^NONE: could not start: } $out]} { fail "a command that cannot start:\n$out" }
}

# ---- the cells of the routed block: every cell of the pins table, pins without an access point -----
# flow/block.tcl's steps cells (block.every_cell) and pin_access, and their report cells.md. The expected
# counts are read here from the texts themselves (6_final.v, the routing log), never with the readers
# under test. tests/fixtures/block_pin_access_route.txt is the pin-access section of the routing log of the
# earlier one-chain block (8 stages through etchmux_mux2tg_1), routed on the block inputs of commit fd45bc2,
# as the fixtures table of tests/fixtures/README.md gives its origin (the router completed, no pin without
# an access point); block_pin_access_stop.txt is the router's output on that same one-chain block with pin
# A0 of etchmux_mux2tg_1 shrunk in its LEF (it names the pin on each of the 8 instances and stops). The
# instance names planted into copies of the section come from the main build's routed netlist.

namespace eval bt {
    variable pa_route [file join $::tl::root tests fixtures block_pin_access_route.txt]
    variable pa_stop [file join $::tl::root tests fixtures block_pin_access_stop.txt]
}

# Instance names of CELL in a netlist text, read here: "CELL NAME (" statements.
proc bt::instances_of {text cell} {
    return [lmap {- n} [regexp -all -inline -line "^\\s*$cell\\s+\\\\?(\\S+)\\s*\\(" $text] {set n}]
}

# N router lines "No access point" for pins of CELL: its instances in the main build's routed netlist
# (names escaped as OpenROAD prints them), each signal pin of the pins table in turn.
proc bt::no_access_lines {cell n} {
    variable build
    set insts [bt::instances_of [tl::read_file [file join [block::results_dir $build] 6_final.v]] $cell]
    if {![llength $insts]} { error "no instance of $cell in the main build's routed netlist" }
    set pins [lsearch -all -inline -not -regexp [spec::value pins $cell ports] {^(VDD|VSS)$}]
    set out {}
    foreach pin $pins {
        foreach inst $insts {
            if {[llength $out] == $n} break
            lappend out "\[ERROR DRT-0073\] No access point for [string map {[ \\[ ] \\]} $inst]/$pin ($cell)."
        }
    }
    if {[llength $out] != $n} { error "$cell: only [llength $out] instance pins to name, $n wanted" }
    return $out
}

# The captured complete section with LINES put before its last line and #stdCellPinNoAp set to TOTAL.
proc bt::section_with {lines total} {
    set text [tl::read_file $bt::pa_route]
    if {[regsub -line {^#stdCellPinNoAp(\s*)= \d+$} $text "#stdCellPinNoAp\\1= $total" text] != 1} { error "no #stdCellPinNoAp in the fixture" }
    set end {[INFO DRT-0166] Complete pin access.}
    set i [string first $end $text]
    if {$i < 0} { error "no DRT-0166 in the fixture" }
    set put [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
    return "[string range $text 0 [expr {$i - 1}]]$put[string range $text $i end]"
}

# Runs BODY with the specification copy FILE in force, then restores the product's specification.
proc bt::with_spec {file body} {
    set orig $spec::file
    spec::set_file $file
    set code [catch {uplevel 1 $body} res opts]
    spec::set_file $orig
    return -options $opts $res
}

# The pin_access step on a log written from TEXT in the scratch folder DIR: "" on a pass, else its error.
proc bt::pin_access_step {dir text} {
    set log [file join $dir 5_2_route.log]
    tl::write_file $log $text
    if {[catch {block::run_pin_access [dict create build $dir] $log} msg]} { return $msg }
    return ""
}

gate "block cells.md of the main build: every cell of the pins table has its instances of 6_final.v, at least block_cell_instances_min, and no pin or port without an access point" {
    set text [tl::read_file [file join $bt::build reports block cells.md]]
    set rows {}
    foreach {- cell lib n p v} [regexp -all -inline -line {^\| (\S+) \| ([^|]+) \| (\S+) \| (\S+) \| ([^|]+) \|$} $text] {
        dict set rows $cell [list [string trim $lib] $n $p [string trim $v]]
    }
    set netlist [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    set max [spec::limit block_pin_access_failures_max]
    foreach cell [spec::cells] {
        if {![dict exists $rows $cell]} { fail "cells.md has no row for $cell" }
        lassign [dict get $rows $cell] lib n p v
        set want [llength [bt::instances_of $netlist $cell]]
        if {$want == 0} { fail "6_final.v holds no instance of $cell" }
        if {$n != $want} { fail "$cell: cells.md gives $n instances, 6_final.v holds $want" }
        if {$n < [spec::limit block_cell_instances_min]} { fail "$cell: $n instances, fewer than block_cell_instances_min" }
        if {![string is integer -strict $p] || $p > $max} { fail "$cell: cells.md gives $p pins without an access point (limit $max)" }
        if {$v ne "pass"} { fail "$cell: verdict $v" }
    }
    if {![regexp -line {^Result: pass$} $text]} { fail "cells.md does not end with a pass" }
    if {![regexp -line {^Block ports without an access point: 0 \(limit block_port_access_failures_max \d+\)\.$} $text]} { fail "cells.md gives no count of 0 block ports without an access point" }
    set summary [tl::read_file [file join $bt::build reports block summary.txt]]
    foreach step {cells pin_access} {
        if {![regexp -line "^$step: pass " $summary]} { fail "summary.txt has no pass for $step:\n$summary" }
    }
}

gate "block pin access of the main build's routing log: the router completed and names no pin without an access point" {
    set text [tl::read_file [block::route_log $bt::build]]
    if {[string first {[INFO DRT-0166] Complete pin access.} $text] < 0} { fail "the routing log has no completed pin access" }
    if {[regexp -line {^.*No access point.*$} $text bad]} { fail "the routing log names a pin: $bad" }
    if {![regexp -line {^#stdCellPinNoAp\s*= 0$} $text]} { fail "the routing log's #stdCellPinNoAp is not 0" }
    set pa [block::read_pin_access $text route]
    if {![dict get $pa complete] || [llength [dict get $pa pins]] || [dict get $pa totals stdCellPinNoAp] != 0} { fail "read as $pa" }
}

gate "block pin-access reader on the captured section: complete, every total as the text gives it, judged pass for every cell" {
    set text [tl::read_file $bt::pa_route]
    set want {}
    foreach {- name n} [regexp -all -inline -line {^#([A-Za-z]+(?:\s+[A-Za-z]+)?)\s*= (\d+)$} $text] { dict set want [regsub -all {\s+} $name { }] $n }
    if {[dict size $want] < 12} { fail "the fixture holds [dict size $want] totals" }
    set pa [block::read_pin_access $text fixture]
    if {![dict get $pa complete]} { fail "read as not complete" }
    dict for {k v} $want {
        if {![dict exists $pa totals $k] || [dict get $pa totals $k] != $v} { fail "total #$k: read [expr {[dict exists $pa totals $k] ? [dict get $pa totals $k] : {nothing}}], the text gives $v" }
    }
    set j [block::judge_pin_access $pa [spec::cells]]
    if {[llength [dict get $j failures]]} { fail "failures: [dict get $j failures]" }
    foreach cell [spec::cells] { if {[dict get $j rows $cell] != 0} { fail "$cell: [dict get $j rows $cell] pins" } }
}

foreach cell [spec::cells] {
    fault "block pin access: one pin past block_pin_access_failures_max on $cell fails naming it, the other cells pass" [string map [list CELL $cell] {
        set past [expr {int([spec::limit block_pin_access_failures_max]) + 1}]
        set j [block::judge_pin_access [block::read_pin_access [bt::section_with [bt::no_access_lines CELL $past] $past] planted] [spec::cells]]
        set f [dict get $j failures]
        if {[llength $f] != 1 || ![regexp "^CELL: $past pins? without an access point in the router's pin access \\(limit block_pin_access_failures_max " [lindex $f 0]]} {
            fail "failures {$f}, expected one naming CELL with $past pins"
        }
        foreach other [spec::cells] {
            set want [expr {$other eq "CELL" ? $past : 0}]
            if {[dict get $j rows $other] != $want} { fail "$other: [dict get $j rows $other] pins, expected $want" }
        }
    }]
}

gate "block pin access at the limit passes (a copy of the specification with block_pin_access_failures_max 2: 2 pins on one cell)" {
    set d [tl::scratch pa_at_limit]
    set spec [bt::spec_with_limits $d {block_pin_access_failures_max 2}]
    bt::with_spec $spec {
        foreach cell [spec::cells] {
            set j [block::judge_pin_access [block::read_pin_access [bt::section_with [bt::no_access_lines $cell 2] 2] planted] [spec::cells]]
            if {[llength [dict get $j failures]]} { fail "$cell, 2 pins at the limit 2: [dict get $j failures]" }
            if {[dict get $j rows $cell] != 2} { fail "$cell: [dict get $j rows $cell] pins counted" }
        }
    }
}

fault "block pin access one past a limit of 2 (a copy of the specification: 3 pins on one cell) fails naming it" {
    set d [tl::scratch pa_past_limit2]
    set spec [bt::spec_with_limits $d {block_pin_access_failures_max 2}]
    bt::with_spec $spec {
        foreach cell [spec::cells] {
            set f [dict get [block::judge_pin_access [block::read_pin_access [bt::section_with [bt::no_access_lines $cell 3] 3] planted] [spec::cells]] failures]
            if {[llength $f] != 1 || ![string match "$cell: 3 pins without an access point * (limit block_pin_access_failures_max 2)*" [lindex $f 0]]} {
                fail "$cell: failures {$f}"
            }
        }
    }
}

fault "block pin access: the router stopping on a pin without an access point (captured) fails naming the cell" {
    set text [tl::read_file $bt::pa_stop]
    set n [llength [regexp -all -line -inline {^\[ERROR DRT-0073\] No access point for \S+ \(etchmux_mux2tg_1\)\.$} $text]]
    if {$n == 0} { fail "the fixture names no pin" }
    set f [dict get [block::judge_pin_access [block::read_pin_access $text stop] [spec::cells]] failures]
    if {![regexp "(^|\\s)etchmux_mux2tg_1: $n pins without an access point" [join $f \n]]} { fail "failures {$f} do not name etchmux_mux2tg_1 with $n pins" }
    if {![regexp {stopped without completing} [join $f \n]]} { fail "failures {$f} do not say the router stopped" }
}

fault "block pin access: a routing log without the pin-access section fails" {
    set d [tl::scratch pa_no_section]
    set text [tl::read_file $bt::pa_route]
    set i [string first {[INFO DRT-0165]} $text]
    set j [string first {[INFO DRT-0166] Complete pin access.} $text]
    if {$i < 0 || $j < 0} { fail "the fixture has no section" }
    set msg [bt::pin_access_step $d [string replace $text $i [expr {$j + [string length {[INFO DRT-0166] Complete pin access.}] - 1}] ""]]
    if {![string match "*has no pin-access section*" $msg]} { fail "the step gave '$msg'" }
}

fault "block pin access: a missing routing log fails" {
    set d [tl::scratch pa_no_log]
    if {![catch {block::run_pin_access [dict create build $d] [file join $d 5_2_route.log]} msg]} { fail "passed without a log" }
    if {![string match "missing routing log*" $msg]} { fail "the step gave '$msg'" }
}

fault "block pin access: a section cut before its end fails" {
    set d [tl::scratch pa_cut]
    set text [tl::read_file $bt::pa_route]
    set i [string first "#stdCellPinCnt" $text]
    set msg [bt::pin_access_step $d [string range $text 0 [expr {$i - 1}]]]
    if {![string match "*ends without '\\\[INFO DRT-0166\\\] Complete pin access.' and without a no-access line*" $msg]} { fail "the step gave '$msg'" }
}

foreach {what old new} {
    {a garbled total} {#stdCellPinNoAp        = 0} {#stdCellPinNoAp        = O}
    {an unknown total} {#stdCellPinCnt } {#stdCellPinLost        = 0\n#stdCellPinCnt }
    {an unknown line} {[INFO DRT-0166]} {[WARNING DRT-0999] something the reader does not know.\n[INFO DRT-0166]}
} {
    fault "block pin access: $what in the section fails" [string map [list WHAT $what OLD $old NEW $new] {
        set d [tl::scratch pa_garbled]
        set text [tl::read_file $bt::pa_route]
        set i [string first {OLD} $text]
        if {$i < 0} { fail "'OLD' not in the fixture" }
        set text [string replace $text $i [expr {$i + [string length {OLD}] - 1}] [subst -nocommands -novariables {NEW}]]
        set msg [bt::pin_access_step $d $text]
        if {![string match "*unparsed line in the pin-access section*" $msg]} { fail "the step gave '$msg'" }
    }]
}

fault "block pin access: a section without #stdCellPinNoAp fails" {
    set d [tl::scratch pa_total_missing]
    set text [regsub -line {^#stdCellPinNoAp\s*= \d+\n} [tl::read_file $bt::pa_route] ""]
    set msg [bt::pin_access_step $d $text]
    if {![string match "*lacks the totals #stdCellPinNoAp" $msg]} { fail "the step gave '$msg'" }
}

fault "block pin access: #stdCellPinNoAp 1 without a pin named (the count per cell undecided) fails" {
    set d [tl::scratch pa_undecided]
    set msg [bt::pin_access_step $d [bt::section_with {} 1]]
    if {![string match "*#stdCellPinNoAp = 1 and names 0 pins without an access point: the count per cell is undecided*" $msg]} { fail "the step gave '$msg'" }
}

fault "block pin access: one kit-cell pin named (DRT-0073) with #stdCellPinNoAp 0 (the count per cell undecided) fails" {
    set d [tl::scratch pa_undecided_kit]
    set netlist [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    if {![regexp -line {^\s*(sg13g2_\S+)\s+\\?(\S+)\s*\(\.([A-Za-z0-9_]+)\(} $netlist -> master inst pin]} { fail "no kit-cell instance in 6_final.v" }
    set line "\[ERROR DRT-0073\] No access point for [string map {[ \\[ ] \\]} $inst]/$pin ($master)."
    set msg [bt::pin_access_step $d [bt::section_with [list $line] 0]]
    if {![string match "pin access: the router counts #stdCellPinNoAp = 0 and names 1 pin without an access point: the count per cell is undecided" $msg]} {
        fail "the step gave '$msg' (expected the undecided count alone, for $master $inst/$pin)"
    }
}

# The scalar ports of the main build's routed netlist ("input NAME;" / "output NAME;"), read here.
proc bt::scalar_ports {} {
    set text [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    return [lmap {- p} [regexp -all -inline -line {^\s*(?:input|output)\s+([A-Za-z_][A-Za-z0-9_]*)\s*;} $text] {set p}]
}
# N router lines "No access point" for ports of the block (DRT-0074), the first N scalar ports.
proc bt::no_access_ports {n} {
    set ports [bt::scalar_ports]
    if {[llength $ports] < $n} { error "only [llength $ports] scalar ports in 6_final.v, $n wanted" }
    return [lmap p [lrange $ports 0 [expr {$n - 1}]] {format {[ERROR DRT-0074] No access point for PIN/%s.} $p}]
}

fault "block pin access: one port past block_port_access_failures_max (DRT-0074 in a completed section) fails naming the port" {
    set d [tl::scratch pa_port]
    set max [spec::limit block_port_access_failures_max]
    set past [expr {int($max) + 1}]
    set lines [bt::no_access_ports $past]
    set names [lrange [bt::scalar_ports] 0 [expr {$past - 1}]]
    set msg [bt::pin_access_step $d [bt::section_with $lines 0]]
    if {$msg ne "pin access: block ports without an access point in the router's pin access: $past (limit block_port_access_failures_max $max): [join $names {, }]"} {
        fail "the step gave '$msg' (expected the ports [join $names {, }] alone)"
    }
}

gate "block pin access: ports at block_port_access_failures_max pass (a copy of the specification with the limit 1: one port)" {
    set d [tl::scratch pa_port_at_limit]
    bt::with_spec [bt::spec_with_limits $d {block_port_access_failures_max 1}] {
        set msg [bt::pin_access_step $d [bt::section_with [bt::no_access_ports 1] 0]]
    }
    if {$msg ne ""} { fail "one port at the limit 1: '$msg'" }
}

fault "block pin access: ports one past a limit of 1 (a copy of the specification: two ports) fail naming both" {
    set d [tl::scratch pa_port_past_limit1]
    set names [lrange [bt::scalar_ports] 0 1]
    bt::with_spec [bt::spec_with_limits $d {block_port_access_failures_max 1}] {
        set msg [bt::pin_access_step $d [bt::section_with [bt::no_access_ports 2] 0]]
    }
    if {$msg ne "pin access: block ports without an access point in the router's pin access: 2 (limit block_port_access_failures_max 1): [join $names {, }]"} {
        fail "the step gave '$msg'"
    }
}

# The rows of a cells.md text: dict cell -> {library instances pins verdict}, read here.
proc bt::cells_md_rows {text} {
    set rows {}
    foreach {- cell lib n p v} [regexp -all -inline -line {^\| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$} $text] {
        set cell [string trim $cell]
        if {$cell in {cell ---}} continue
        dict set rows $cell [lmap x [list $lib $n $p $v] {string trim $x}]
    }
    return $rows
}

fault "block report after a failed ORFS run: the captured stop, in a logs folder holding only 5_1_grt.log, gives a FAIL row for etchmux_mux2tg_1 with its count and the result FAIL" {
    set d [tl::scratch pa_after_orfs_stop]
    set logs [block::logs_dir $d]
    file mkdir $logs
    file copy $bt::pa_stop [file join $logs 5_1_grt.log]
    set n [llength [regexp -all -line -inline {^\[ERROR DRT-0073\] No access point for \S+ \(etchmux_mux2tg_1\)\.$} [tl::read_file $bt::pa_stop]]]
    if {$n == 0} { fail "the fixture names no pin" }
    # What flow/block.tcl's main does after a failed ORFS run: a fresh census, the pin access read from
    # the last log holding it, the report.
    set block::census {}
    set after [block::pin_access_after_orfs_failure [dict create build $d]]
    if {[dict get $after log] ne [file join $logs 5_1_grt.log]} { fail "read [dict get $after log], expected 5_1_grt.log" }
    if {![dict exists $after failure]} { fail "the pin access read after the ORFS failure passed" }
    if {![regexp "^pin access: (.*; )?etchmux_mux2tg_1: $n pins without an access point" [dict get $after failure]]} { fail "failure '[dict get $after failure]' does not name etchmux_mux2tg_1 with $n pins" }
    if {![string match "pin_access: FAIL (read after the ORFS failure, *5_1_grt.log) pin access: *" [dict get $after line]]} { fail "summary line '[dict get $after line]'" }
    set rep [file join $d reports]
    file mkdir $rep
    block::write_cells_report $rep
    set text [tl::read_file [file join $rep cells.md]]
    set rows [bt::cells_md_rows $text]
    foreach cell [spec::cells] {
        if {![dict exists $rows $cell]} { fail "cells.md has no row for $cell:\n$text" }
        set want [expr {$cell eq "etchmux_mux2tg_1" ? [list "project (pins table)" "not read" $n FAIL] : [list "project (pins table)" "not read" 0 "not judged"]}]
        if {[dict get $rows $cell] ne $want} { fail "$cell: row {[dict get $rows $cell]}, expected {$want}" }
    }
    if {![regexp -line {^Result: FAIL$} $text]} { fail "cells.md does not end with FAIL:\n$text" }
    if {![regexp -line "^- (.*; )?etchmux_mux2tg_1: $n pins without an access point" $text]} { fail "cells.md lists no failure for etchmux_mux2tg_1:\n$text" }
    if {![regexp -line {^Router pin access: stopped without completing\.$} $text]} { fail "cells.md does not say the router stopped:\n$text" }
}

fault "block report after a failed ORFS run with no log holding the pin access: no pass, the result not judged" {
    set d [tl::scratch pa_after_orfs_none]
    file mkdir [block::logs_dir $d]
    set block::census {}
    set after [block::pin_access_after_orfs_failure [dict create build $d]]
    if {[dict get $after log] ne "" || [dict exists $after line]} { fail "read {$after} from an empty logs folder" }
    set rep [file join $d reports]
    file mkdir $rep
    block::write_cells_report $rep
    set text [tl::read_file [file join $rep cells.md]]
    foreach {cell row} [bt::cells_md_rows $text] {
        if {$row ne [list "project (pins table)" "not read" "not read" "not judged"]} { fail "$cell: row {$row}" }
    }
    if {[dict size [bt::cells_md_rows $text]] != [llength [spec::cells]]} { fail "cells.md has [dict size [bt::cells_md_rows $text]] rows, the pins table [llength [spec::cells]] cells" }
    if {![regexp -line {^Result: not judged \(not read: the instances \(cells step\), the pin access \(pin_access step\)\)$} $text]} { fail "cells.md result:\n$text" }
}

fault "block pin access judged on an empty cell list fails" {
    set f [dict get [block::judge_pin_access [block::read_pin_access [tl::read_file $bt::pa_route] fixture] {}] failures]
    if {$f ne [list "no cell judged: the cell list of the pins table is empty"]} { fail "failures {$f}" }
}

# A copy of the main build's routed netlist with TEXT changed by the regsub RE -> SUB (must match).
proc bt::netlist_with {re sub} {
    set text [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    if {![regsub -all -line $re $text $sub text]} { error "/$re/ not in 6_final.v" }
    return $text
}

foreach cell [spec::cells] {
    fault "block every cell: a copy of the routed netlist with the instances of $cell renamed to another cell fails naming $cell" [string map [list CELL $cell] {
        # Another cell of the pins table when there is one, else the kit cell set beside it.
        set others [lsearch -all -inline -not -exact [spec::cells] CELL]
        set other [expr {[llength $others] ? [lindex $others 0] : [dict get [lindex [spec::table kit_cells] 0] kit_cell]}]
        set text [bt::netlist_with {^( *)CELL( )} "\\1$other\\2"]
        set j [block::judge_every_cell [block::netlist_instances $text renamed] [spec::cells]]
        set f [dict get $j failures]
        if {[llength $f] != 1 || ![string match "CELL has no instance in the routed block*" [lindex $f 0]]} { fail "renamed to $other: failures {$f}" }
    }]
}

# A copy of the main build's routed netlist keeping, for each cell of the dict KEEP (cell -> count), only
# its first COUNT instance statements ("CELL NAME (...);", found here by a pattern of this file).
proc bt::netlist_keeping {keep} {
    set text [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    dict for {cell count} $keep {
        set spans [regexp -all -inline -indices -lineanchor "^\[ \t\]*$cell\[ \t\]+\\S+\[ \t\]*\\(\[^;\]*\\);\[ \t\]*\n" $text]
        if {[llength $spans] < $count} { error "6_final.v holds [llength $spans] instances of $cell, fewer than the $count to keep" }
        foreach span [lreverse [lrange $spans $count end]] {
            lassign $span a b
            set text [string replace $text $a $b ""]
        }
        set left [llength [bt::instances_of $text $cell]]
        if {$left != $count} { error "$cell: $left instances left in the copy, $count wanted" }
    }
    return $text
}

# The cells step on the netlist TEXT written as the routed netlist of a scratch build DIR: "" on a pass,
# else its error; the census rows in ROWSVAR.
proc bt::cells_step {dir text rowsvar} {
    upvar 1 $rowsvar rows
    set r [block::results_dir $dir]
    file mkdir $r
    tl::write_file [file join $r 6_final.v] $text
    set block::census {}
    set code [catch {block::run_cells [dict create build $dir]} msg]
    set rows [expr {[dict exists $block::census every_cell rows] ? [dict get $block::census every_cell rows] : {}}]
    return [expr {$code ? $msg : ""}]
}

gate "block every cell: a copy of the routed netlist with block_cell_instances_min instances of every cell passes" {
    set d [tl::scratch instances_at_min]
    set min [spec::limit block_cell_instances_min]
    set keep {}
    foreach cell [spec::cells] { dict set keep $cell $min }
    set msg [bt::cells_step $d [bt::netlist_keeping $keep] rows]
    if {$msg ne ""} { fail "$min instances of each cell: '$msg'" }
    foreach cell [spec::cells] { if {[dict get $rows $cell] != $min} { fail "$cell: [dict get $rows $cell] instances counted, $min kept" } }
}

foreach cell [spec::cells] {
    fault "block every cell: a copy of the routed netlist with one instance fewer than block_cell_instances_min of $cell, the limit's count of the others, fails naming $cell alone" [string map [list CELL $cell] {
        set d [tl::scratch instances_past_min_CELL]
        set min [spec::limit block_cell_instances_min]
        set past [expr {int($min) - 1}]
        set keep {}
        foreach c [spec::cells] { dict set keep $c [expr {$c eq "CELL" ? $past : $min}] }
        set msg [bt::cells_step $d [bt::netlist_keeping $keep] rows]
        set why [expr {$past == 0 ? "CELL has no instance in the routed block \\(block.every_cell: .*limit block_cell_instances_min $min\\)"
            : "CELL has $past instances? in the routed block, fewer than the limit block_cell_instances_min $min"}]
        if {![regexp "^cells: $why$" $msg]} { fail "the step gave '$msg', expected CELL alone with $past instances" }
        foreach c [spec::cells] {
            if {[dict get $rows $c] != [dict get $keep $c]} { fail "$c: [dict get $rows $c] instances counted, [dict get $keep $c] kept" }
        }
    }]
}

fault "block every cell: the cells step with an empty pins table fails" {
    set spec [file join [tl::scratch every_cell_empty_pins] spec.md]
    file copy $spec::file $spec
    tl::empty_table $spec pins
    bt::with_spec $spec {
        if {![catch {block::run_cells [dict create build $bt::build]} msg]} { fail "the step passed" }
    }
    if {$msg ne "the specification's pins table lists no cell"} { fail "the step gave '$msg'" }
    set f [dict get [block::judge_every_cell {etchmux_x {a b}} {}] failures]
    if {$f ne [list "no cell judged: the cell list of the pins table is empty"]} { fail "judged on no cell: failures {$f}" }
}

fault "block every cell: a garbled statement in a copy of the routed netlist fails" {
    set text [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    set i [string first "\n wire " $text]
    if {$i < 0} { fail "no wire declaration in 6_final.v" }
    set text "[string range $text 0 $i] %% not verilog %%;\n[string range $text [expr {$i + 1}] end]"
    if {![catch {block::netlist_instances $text garbled} msg]} { fail "the reader passed" }
    if {![string match "unparsed statement in garbled: '%% not verilog %%'" $msg]} { fail "the reader gave '$msg'" }
}

fault "block every cell: a copy of the routed netlist cut before endmodule fails" {
    set text [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]]
    set text [string range $text 0 [expr {[string first endmodule $text] - 1}]]
    if {![catch {block::netlist_instances $text cut} msg]} { fail "the reader passed" }
    if {![string match "cut does not end with endmodule*" $msg]} { fail "the reader gave '$msg'" }
}

foreach limit {block_pin_access_failures_max block_port_access_failures_max block_cell_instances_min block_bus_free_variables_max} {
    fault "block gate fails before ORFS when the specification lacks $limit" [string map [list LIMIT $limit] {
        set d [tl::scratch block_without_LIMIT]
        set spec [file join $d spec.md]
        tl::write_file $spec [bt::spec_without_limit $spec::file LIMIT]
        lassign [tl::run env FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $::tl::root flow block.tcl] \
            -spec $spec -scratch $d] code out
        if {$code != 1} { fail "exit $code, expected 1:\n$out" }
        set why [tl::read_file [file join $d results block.fail]]
        if {![string match "*has no row 'LIMIT'*" $why]} { fail "block.fail does not name the limit: $why" }
        if {[file exists [file join $d block orfs]] || [file exists [file join $d block orfs.log]]} { fail "ORFS was started" }
    }]
}

# ---- the test bus: the flattened netlist, the bus check (flow/block.tcl) ---------------------------
# Each bit of the bus obs is one net driven by an etchmux_einv_1 and an etchmux_einv_2 whose enables are
# decoded from obs_sel by kit cells (block/scan_chain.v). The expected bus nets are read here from the
# netlists' text (the output connection of each instance of a three-state cell), never with the readers
# under test; the damaged netlists are copies of the main build's routed netlist.

# The nets driven by an output of a three-state cell of the pins table in the netlist TEXT, read here:
# dict net -> list of {instance cell}.
proc bt::ts_nets {text} {
    set out {}
    foreach t [bt::ts_cells] {
        lassign $t cell en o
        foreach {- inst conns} [regexp -all -inline "(?:^|\\n)\\s*$cell\\s+\\\\?(\\S+)\\s*\\((\[^;\]*)\\);" $text] {
            if {![regexp "\\.$o\\(\\s*\\\\?(\[^\\s()\]+)\\s*\\)" $conns -> net]} { error "$inst ($cell): no $o connection" }
            dict lappend out $net [list $inst $cell]
        }
    }
    return $out
}

proc bt::routed_text {} { return [tl::read_file [file join [block::results_dir $bt::build] 6_final.v]] }
proc bt::bus_pins {} {
    variable bus_pins
    if {![info exists bus_pins]} { set bus_pins [block::bus_pins [dict get [bt::inputs] kit]] }
    return $bus_pins
}

# The instance statement of INST (a name as the netlist writes it, escapes removed) in TEXT: {start end
# text}, found here.
proc bt::statement_of {text inst} {
    set re "(?:^|\\n)(\\s*\\S+\\s+\\\\?[string map {[ \\[ ] \\] . \\.} $inst]\\s*\\(\[^;\]*\\);)"
    if {![regexp -indices $re $text - span]} { error "no statement of $inst" }
    lassign $span a b
    return [list $a $b [string range $text $a $b]]
}

gate "block netlist and bus steps of the main build passed; bus.md lists every net two three-state cells share, each driven by one instance of each, none with two on at once" {
    set summary [tl::read_file [file join $bt::build reports block summary.txt]]
    foreach step {netlist bus} {
        if {![regexp -line "^$step: pass " $summary]} { fail "summary.txt has no pass for $step:\n$summary" }
    }
    set nets [bt::ts_nets [bt::routed_text]]
    set cells [lmap t [bt::ts_cells] {lindex $t 0}]
    set want {}
    dict for {net ds} $nets {
        set masters [lsort [lmap d $ds {lindex $d 1}]]
        if {$masters ne [lsort $cells]} { fail "net $net is driven by {$masters}, expected one instance of each of {$cells}" }
        lappend want $net
    }
    if {[llength $want] < [spec::limit block_cell_instances_min]} { fail "[llength $want] bus nets, fewer than block_cell_instances_min" }
    set text [tl::read_file [file join $bt::build reports block bus.md]]
    set i [string first "## Routed netlist" $text]
    if {$i < 0} { fail "bus.md has no section for the routed netlist" }
    set routed [string range $text $i end]
    set got {}
    foreach {- net verdict} [regexp -all -inline -line {^\| (\S+) \| [^|]+ \| [^|]+ \| \d+ \| \d+ \| none \| (\S+) \|$} $routed] {
        if {$verdict ne "pass"} { fail "bus.md: $net $verdict" }
        lappend got $net
    }
    if {[lsort $got] ne [lsort $want]} { fail "bus.md lists {[lsort $got]} without contention, the routed netlist's bus nets are {[lsort $want]}" }
    if {[regexp -all -line {^Result: pass$} $text] != 2} { fail "bus.md does not pass both netlists:\n$text" }
}

gate "block bus check on the main build's routed netlist: the nets the three-state cells share, every state of their enables tried, none turns two on" {
    set j [block::judge_bus [bt::routed_text] routed [bt::bus_pins]]
    if {[llength [dict get $j failures]]} { fail "failures: [dict get $j failures]" }
    set want [lsort [dict keys [bt::ts_nets [bt::routed_text]]]]
    set got [lsort [lmap b [dict get $j buses] {dict get $b net}]]
    if {$got ne $want} { fail "buses {$got}, the netlist's three-state nets {$want}" }
    foreach b [dict get $j buses] {
        if {[dict get $b states] != (1 << [llength [dict get $b free]]) || [dict get $b states] < 2} { fail "[dict get $b net]: [dict get $b states] states for free variables {[dict get $b free]}" }
        # The decode leaves each bit undriven for the cycle after the select changes (block/scan_chain.v).
        if {[dict get $b undriven] == 0} { fail "[dict get $b net]: no undriven state, the decode of block/scan_chain.v has two" }
    }
}

fault "block bus: the planted patch block-bus-contention (both drivers of every bit on at once) fails the gate before ORFS, naming every bit" {
    set src [tl::source_copy bus_contention]
    tl::apply_patch block-bus-contention.patch $src
    set d [tl::scratch bus_contention_run]
    lassign [tl::run env FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $src flow block.tcl] -build $d] code out
    if {$code != 1} { fail "exit $code, expected 1:\n$out" }
    set why [tl::read_file [file join $d results block.fail]]
    set n 0
    foreach {- bit} [regexp -all -inline {bus obs\[(\d)\]: bus\[\d\]\.drv1 and bus\[\d\]\.drv2 drive it at once when obs_sel=0, sel_q=0} $why] { incr n }
    if {$n != [spec::limit block_cell_instances_min]} { fail "block.fail names $n bits with both drivers on: $why" }
    if {[file exists [file join $d block orfs]] || [file exists [file join $d block orfs.log]]} { fail "ORFS was started" }
    set rep [tl::read_file [file join $d reports block bus.md]]
    if {![regexp -line {^Result: FAIL$} $rep]} { fail "bus.md does not fail:\n$rep" }
}

fault "block bus: a copy of the routed netlist with one bit's second driver enabled by the first's enable line fails naming that bit alone" {
    set text [bt::routed_text]
    set nets [bt::ts_nets $text]
    set net [lindex [lsort [dict keys $nets]] 3]
    lassign [dict get $nets $net] d1 d2
    set en [lindex [lindex [bt::ts_cells] 0] 1]
    set s1 [lindex [bt::statement_of $text [lindex $d1 0]] 2]
    if {![regexp "\\.$en\\(\\s*(\\\\?\[^\\s()\]+)\\s*\\)" $s1 -> en1]} { fail "no $en on [lindex $d1 0]" }
    lassign [bt::statement_of $text [lindex $d2 0]] a b s2
    if {![regexp -indices "\\.$en\\(\\s*\\\\?\[^\\s()\]+\\s*\\)" $s2 span]} { fail "no $en on [lindex $d2 0]" }
    set s2 [string replace $s2 {*}$span ".$en\($en1 )"]
    set text [string replace $text $a $b $s2]
    set j [block::judge_bus $text planted [bt::bus_pins]]
    set f [dict get $j failures]
    if {[llength $f] != 1 || [string first "bus $net: " [lindex $f 0]] != 0 || ![string match "* and * drive it at once when *" [lindex $f 0]]} { fail "failures {$f}, expected one naming $net" }
    foreach b [dict get $j buses] {
        set c [dict get $b contention]
        if {([dict get $b net] eq $net) != ($c ne "")} { fail "[dict get $b net]: contention {$c}" }
    }
}

fault "block bus: a copy of the routed netlist with one bit's second driver replaced by a kit inverter (always drives) fails naming it" {
    set text [bt::routed_text]
    set nets [bt::ts_nets $text]
    set net [lindex [lsort [dict keys $nets]] 5]
    lassign [lindex [dict get $nets $net] 1] inst cell
    set out [lindex [lsearch -index 0 -inline [bt::ts_cells] $cell] 2]
    lassign [bt::statement_of $text $inst] a b s
    # The nets as the statement writes them (escaped names keep their backslash and closing space).
    if {![regexp {\.A\(\s*(\\\S+\s|[^\s()]+)\s*\)} $s -> anet]} { fail "no A on $inst" }
    if {![regexp "\\.$out\\(\\s*(\\\\\\S+\\s|\[^\\s()\]+)\\s*\\)" $s -> znet]} { fail "no $out on $inst" }
    set text [string replace $text $a $b "\n sg13g2_inv_1 \\$inst (.A($anet), .Y($znet));"]
    set j [block::judge_bus $text planted [bt::bus_pins]]
    set f [dict get $j failures]
    if {$f ne [list "bus $net: $inst/Y (sg13g2_inv_1) always drives"]} { fail "failures {$f}" }
}

fault "block bus: a copy of the routed netlist without the second driver of any bit (no bus) fails" {
    set text [bt::routed_text]
    foreach {net ds} [bt::ts_nets $text] {
        lassign [bt::statement_of $text [lindex $ds 1 0]] a b
        set text [string replace $text $a $b ""]
    }
    set f [dict get [block::judge_bus $text planted [bt::bus_pins]] failures]
    if {$f ne [list "planted has no net with more than one driver: the block's test bus is missing"]} { fail "failures {$f}" }
}

fault "block bus: a copy of the routed netlist with a cell the kit's Liberty and the pins table do not know fails naming it" {
    set text [bt::routed_text]
    if {[regsub -all -line {^(\s*)sg13g2_or2_1(\s)} $text {\1nokit_or2_1\2} text] < 1} { fail "no sg13g2_or2_1 in the routed netlist" }
    set f [dict get [block::judge_bus $text planted [bt::bus_pins]] failures]
    if {![string match "planted: cells without pin directions (not in the kit's Liberty nor the pins table): nokit_or2_1" [lindex $f 0]]} { fail "failures {$f}" }
}

fault "block bus: a routed netlist line it cannot read (a connection by position) fails" {
    set text [bt::routed_text]
    set nets [bt::ts_nets $text]
    set inst [lindex [dict get $nets [lindex [dict keys $nets] 0]] 0 0]
    lassign [bt::statement_of $text $inst] a b s
    regsub {\.A\(\s*(\\?[^\s()]+)\s*\)} $s {\1} s
    if {![catch {block::judge_bus [string replace $text $a $b $s] planted [bt::bus_pins]} msg]} { fail "the check passed" }
    if {![string match "planted: *: unparsed connection *" $msg]} { fail "other reason: $msg" }
}

# The value (0 or 1) of a Tcl expression E of block::liberty_expr with the pins of the dict STATE.
proc bt::eval_expr {e state} {
    dict for {p x} $state { set v($p) $x }
    return [expr {[expr $e] ? 1 : 0}]
}

gate "block bus: Liberty expressions evaluated as their truth tables (written here)" {
    foreach {text pins table} {
        "!(A)"            {A}       {1 0}
        "(A+B)"           {A B}     {0 1 1 1}
        "!(A*B)"          {A B}     {1 1 1 0}
        "(A^B)"           {A B}     {0 1 1 0}
        "!(A+!B_N)"       {A B_N}   {0 0 1 0}
        "(!S*A0)+(S*A1)"  {S A0 A1} {0 0 1 0 0 1 1 1}
        "TE_B"            {TE_B}    {0 1}
        "1"               {}        {1}
    } {
        lassign [block::liberty_expr $text] e ps
        if {[lsort $ps] ne [lsort $pins]} { fail "$text: pins {$ps}, expected {$pins}" }
        set n [llength $pins]
        for {set s 0} {$s < (1 << $n)} {incr s} {
            set state {}
            set k 0
            foreach p $pins { dict set state $p [expr {($s >> $k) & 1}]; incr k }
            set got [bt::eval_expr $e $state]
            if {$got != [lindex $table $s]} { fail "$text at {$state}: $got, expected [lindex $table $s]" }
        }
    }
}

fault "block bus: Liberty expressions of forms the reader does not know fail" {
    foreach {text reason} {
        "A B"     {*two operands without an operator*}
        "A'"      {*unknown character '''}
        "(A+B"    {Liberty expression '(A+B': *}
        "A & # B" {*unknown character '#'*}
        ""        {empty Liberty expression}
    } {
        if {![catch {block::liberty_expr $text} msg]} { fail "'$text' was read as $msg" }
        assert {[string match $reason $msg]} "'$text' failed for another reason: $msg"
    }
}

# A copy of the block's Verilog with TEXT changed by the regsub RE -> SUB (must match); returns its path.
proc bt::verilog_with {dir re sub} {
    set text [tl::read_file [block::verilog_source]]
    if {![regsub -all -line $re $text $sub text]} { error "/$re/ not in block/scan_chain.v" }
    set f [file join $dir scan_chain.v]
    tl::write_file $f $text
    return $f
}

fault "block netlist: a copy of the block's Verilog with a bus driver's input on an undriven wire fails on Yosys's warning" {
    set d [tl::scratch flatten_undriven]
    set src [bt::verilog_with $d {(\(\* keep \*\) etchmux_einv_1 drv1 \(\.A\()q_tg\[i\]} {\1spare[i]}]
    set src2 [file join $d scan_chain2.v]
    tl::write_file $src2 [string map {"wire sel_q, off_1, off_2;" "wire sel_q, off_1, off_2;\n    wire \[7:0\] spare;"} [tl::read_file $src]]
    set kitlib [block::kit_liberty [dict get [bt::inputs] kit] [lindex [spec::corners] 0]]
    if {![catch {block::flatten $src2 $kitlib [file join $d out etchmux_scan_chain.v]} msg]} { fail "the flattening passed" }
    if {![string match "Yosys warned flattening *: *spare* is used but has no driver*" $msg]} { fail "other reason: $msg" }
}

foreach t [bt::ts_cells] {
    set cell [lindex $t 0]
    fault "block gate: a copy of the block's Verilog with the test bus driver of $cell left out of one bit fails before ORFS naming $cell alone" [string map [list CELL $cell] {
        set src [tl::source_copy bus_short_CELL]
        set f [file join $src block scan_chain.v]
        set text [tl::read_file $f]
        # The bus loop's instance of CELL made only for the first 7 bits.
        if {[regsub {\(\* keep \*\) CELL (drv\d) \(([^;]*)\);} $text {if (i < 7) begin : short
                (* keep *) CELL \1 (\2);
            end} text] != 1} { fail "no bus driver of CELL in the Verilog" }
        tl::write_file $f $text
        set d [tl::scratch bus_short_CELL_run]
        lassign [tl::run env FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $src flow block.tcl] -build $d] code out
        if {$code != 1} { fail "exit $code, expected 1:\n$out" }
        set why [tl::read_file [file join $d results block.fail]]
        set min [spec::limit block_cell_instances_min]
        if {![string match "*CELL has [expr {int($min) - 1}] instances in the flattened netlist, fewer than the limit block_cell_instances_min $min*" $why]} { fail "block.fail: $why" }
        foreach other [lmap x [spec::cells] {expr {$x eq "CELL" ? [continue] : $x}}] {
            if {[string first "$other has" $why] >= 0} { fail "block.fail names $other too: $why" }
        }
        if {[file exists [file join $d block orfs]]} { fail "ORFS was started" }
    }]
}

# The connections to a bit of the port obs in the netlist TEXT other than the outputs of the three-state
# cells of the pins table, read here: list of "INSTANCE/PIN (MASTER)".
proc bt::obs_other_pins {text} {
    set outs {}
    foreach t [bt::ts_cells] { dict set outs [lindex $t 0] [lindex $t 2] }
    set out {}
    foreach {- master inst conns} [regexp -all -inline {(?:^|\n)\s*(\S+)\s+\\?(\S+)\s*\(([^;]*)\);} $text] {
        foreach {- pin} [regexp -all -inline {\.(\w+)\(\s*obs\[\d+\]\s*\)} $conns] {
            if {[dict exists $outs $master] && [dict get $outs $master] eq $pin} continue
            lappend out "$inst/$pin ($master)"
        }
    }
    return $out
}

gate "block: in the main build's routed netlist each bit of obs connects only the outputs of its two three-state drivers (no cell of the block reads the bus; block/README.md, no bus holder)" {
    set text [bt::routed_text]
    set other [bt::obs_other_pins $text]
    if {[llength $other]} { fail "obs is also connected to: [join $other {, }]" }
    set n [llength [regexp -all -inline {\.\w+\(\s*obs\[\d+\]\s*\)} $text]]
    if {![regexp {\moutput\s+\[(\d+):(\d+)\]\s+obs\s*;} $text -> msb lsb]} { fail "no output port obs in the routed netlist" }
    set bits [expr {abs($msb - $lsb) + 1}]
    if {$n != 2 * $bits} { fail "$n connections to the $bits bits of obs, two a bit expected" }
}

fault "block: a copy of the routed netlist with a kit buffer reading bit 3 of obs is caught by the obs check" {
    set text [bt::routed_text]
    set i [string last endmodule $text]
    set text "[string range $text 0 [expr {$i - 1}]] sg13g2_buf_1 reader (.A(obs\[3\]), .X(spare));\n[string range $text $i end]"
    if {[bt::obs_other_pins $text] ne [list "reader/A (sg13g2_buf_1)"]} { fail "found {[bt::obs_other_pins $text]}" }
}

# ---- the bus check's bound: the limit block_bus_free_variables_max ---------------------------------
# Made-up flat netlists written here. The net z is driven by the two three-state cells of the pins table
# (their data inputs on the port a), their enables decoded from N input ports e0..e(N-1) by the kit's
# cells: in the form onehot, en = e0 ^ ... ^ e(N-1) through a chain of sg13g2_xor2_1 on the first driver's
# enable and !en through an sg13g2_inv_1 on the second's, so that in every state exactly one is on; in the
# form last, !(e0 & ... & e(N-1)) through sg13g2_and2_1 cells and an sg13g2_inv_1 on the first driver's
# enable and !e0 on the second's, so that both are on only when every e is 1 (the state tried last). A
# second net w, driven the same way from f0 ^ f1 (2 free variables), is decided in every netlist.

# 0 .. N-1.
proc bt::range {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# The made-up netlist of N (2 or more) free variables on the net z in the FORM onehot or last.
proc bt::bus_netlist {n form} {
    if {$n < 2} { error "bt::bus_netlist needs 2 or more variables" }
    lassign [lindex [bt::ts_cells] 0] c1 en1 o1
    lassign [lindex [bt::ts_cells] end] c2 en2 o2
    foreach c [list $c1 $c2] en [list $en1 $en2] o [list $o1 $o2] k {1 2} {
        set data [lsearch -all -inline -not -regexp [spec::value pins $c ports] "^(VDD|VSS|$en|$o)\$"]
        if {[llength $data] != 1} { error "$c: data inputs {$data}, one expected" }
        set in$k [lindex $data 0]
    }
    set es [lmap i [bt::range $n] {format e%d $i}]
    set s "module made_up (a, [join $es {, }], f0, f1, z, w);\n input a;\n"
    foreach e $es { append s " input $e;\n" }
    append s " input f0;\n input f1;\n output z;\n output w;\n wire en, en_n, g, g_n, e0_n;\n"
    set gate [expr {$form eq "onehot" ? "sg13g2_xor2_1" : "sg13g2_and2_1"}]
    set prev e0
    for {set i 1} {$i < $n} {incr i} {
        set out [expr {$i == $n - 1 ? ($form eq "onehot" ? "en" : "all") : "c$i"}]
        if {$out ne "en"} { append s " wire $out;\n" }
        append s " $gate chain$i (.A($prev), .B(e$i), .X($out));\n"
        set prev $out
    }
    if {$form eq "onehot"} {
        append s " sg13g2_inv_1 inv_en (.A(en), .Y(en_n));\n"
        append s " $c1 d1 (.${in1}(a), .${en1}(en), .${o1}(z));\n $c2 d2 (.${in2}(a), .${en2}(en_n), .${o2}(z));\n"
    } else {
        append s " sg13g2_inv_1 inv_all (.A(all), .Y(en));\n sg13g2_inv_1 inv_e0 (.A(e0), .Y(e0_n));\n"
        append s " $c1 d1 (.${in1}(a), .${en1}(en), .${o1}(z));\n $c2 d2 (.${in2}(a), .${en2}(e0_n), .${o2}(z));\n"
    }
    append s " sg13g2_xor2_1 xor_g (.A(f0), .B(f1), .X(g));\n sg13g2_inv_1 inv_g (.A(g), .Y(g_n));\n"
    append s " $c1 w1 (.${in1}(a), .${en1}(g), .${o1}(w));\n $c2 w2 (.${in2}(a), .${en2}(g_n), .${o2}(w));\nendmodule\n"
    return $s
}

# The row of the net NET in a bus check's result J.
proc bt::bus_row {j net} {
    foreach b [dict get $j buses] { if {[dict get $b net] eq $net} { return $b } }
    error "the bus check lists no net $net"
}

# The bus check on the made-up netlist of N variables in FORM; the net w must be decided with its 4
# states and no contention. Returns the check's result.
proc bt::bus_made_up {n form} {
    set j [block::judge_bus [bt::bus_netlist $n $form] made_up [bt::bus_pins]]
    set w [bt::bus_row $j w]
    if {[dict get $w states] != 4 || [dict get $w contention] ne "" || [lsort [dict get $w free]] ne {f0 f1}} {
        error "net w: states [dict get $w states], free {[dict get $w free]}, contention {[dict get $w contention]}"
    }
    return $j
}

# The net z at N variables, decided: no failure, every one of the 2^N states tried, one driver on in each.
proc bt::bus_decided {n} {
    set j [bt::bus_made_up $n onehot]
    if {[llength [dict get $j failures]]} { error "$n variables: failures {[dict get $j failures]}" }
    set z [bt::bus_row $j z]
    set want [lsort [lmap i [bt::range $n] {format e%d $i}]]
    if {[lsort [dict get $z free]] ne $want} { error "net z: free {[dict get $z free]}, expected {$want}" }
    if {[dict get $z states] != 2 ** $n} { error "net z: [dict get $z states] states tried, 2^$n expected" }
    if {[dict get $z undriven] != 0 || [dict get $z contention] ne ""} { error "net z: undriven [dict get $z undriven], contention {[dict get $z contention]}" }
}

# The net z at N variables, undecided: the one failure names z, N and the limit LIMIT; no state tried.
proc bt::bus_undecided {n limit} {
    set j [bt::bus_made_up $n onehot]
    set f [dict get $j failures]
    set want "bus z: undecided, its enables depend on $n free variables, more than the limit block_bus_free_variables_max $limit *"
    if {[llength $f] != 1 || ![string match $want [lindex $f 0]]} { error "$n variables: failures {$f}, expected one for z alone" }
    if {[dict get [bt::bus_row $j z] states] != 0} { error "net z: states tried past the limit" }
}

gate "block bus: a made-up net whose enables depend on block_bus_free_variables_max free variables is decided: every state tried, one driver on in each" {
    bt::bus_decided [expr {int([spec::limit block_bus_free_variables_max])}]
}

fault "block bus: a made-up net whose enables depend on block_bus_free_variables_max + 1 free variables fails as undecided, naming it alone" {
    set limit [expr {int([spec::limit block_bus_free_variables_max])}]
    bt::bus_undecided [expr {$limit + 1}] $limit
}

fault "block bus: a made-up net at block_bus_free_variables_max free variables whose drivers are both on only when every variable is 1 fails naming that state" {
    set n [expr {int([spec::limit block_bus_free_variables_max])}]
    set j [bt::bus_made_up $n last]
    set state [join [lsort [lmap i [bt::range $n] {format e%d=1 $i}]] {, }]
    set f [dict get $j failures]
    if {[llength $f] != 1 || ![regexp {^bus z: d1 and d2 drive it at once when (.*)$} [lindex $f 0] -> got]} { fail "failures {$f}" }
    if {[join [lsort [split [string map {", " ,} $got] ,]] {, }] ne $state} { fail "contention state '$got', expected every e at 1" }
    set z [bt::bus_row $j z]
    if {[dict get $z states] != 2 ** $n} { fail "net z: [dict get $z states] states tried, 2^$n expected" }
}

gate "block bus: with a copy of the specification whose block_bus_free_variables_max is 3, a made-up net of 3 free variables is decided" {
    set spec [bt::spec_with_limits [tl::scratch bus_limit_3] {block_bus_free_variables_max 3}]
    bt::with_spec $spec { bt::bus_decided 3 }
}

fault "block bus: with a copy of the specification whose block_bus_free_variables_max is 3, a made-up net of 4 free variables fails as undecided" {
    set spec [bt::spec_with_limits [tl::scratch bus_limit_3_past] {block_bus_free_variables_max 3}]
    bt::with_spec $spec { bt::bus_undecided 4 3 }
}

fault "block bus: the bus check with a copy of the specification without block_bus_free_variables_max stops naming the row" {
    set d [tl::scratch bus_without_limit]
    set spec [file join $d spec.md]
    tl::write_file $spec [bt::spec_without_limit $spec::file block_bus_free_variables_max]
    bt::with_spec $spec {
        set code [catch {block::judge_bus [bt::bus_netlist 2 onehot] made_up [bt::bus_pins]} msg]
    }
    if {!$code} { fail "the check ran without its limit" }
    if {![string match "*has no row 'block_bus_free_variables_max'*" $msg]} { fail "other reason: $msg" }
}

# ---- the orfs step: the project-cell instances of the netlist ORFS read kept by name -------------------
# block::judge_kept_instances on the main build's 1_2_yosys.v (the netlist ORFS read) and copies of its
# routed netlist 6_final.v. The instance names are read here from the texts (bt::instances_of).

proc bt::syn_text {} { return [tl::read_file [file join [block::results_dir $bt::build] 1_2_yosys.v]] }

# The kept-instance check on the main build's 1_2_yosys.v and the routed netlist TEXT: its failures.
proc bt::kept {text {cells ""}} {
    if {$cells eq ""} { set cells [spec::cells] }
    return [block::judge_kept_instances [block::netlist_instances [bt::syn_text] 1_2_yosys.v] \
        [block::netlist_instances $text copy] $cells]
}

# The routed netlist with the instance statement of INST (a name as bt::instances_of reads it) given the
# name NEW; the count of its cell's instances is unchanged.
proc bt::renamed {text inst new} {
    lassign [bt::statement_of $text $inst] a b s
    if {![regsub {^(\s*\S+\s+)(\\\S+\s|\S+)} $s "\\1$new " s]} { error "no name in the statement of $inst" }
    return [string replace $text $a $b $s]
}

gate "block orfs: the main build's routed netlist holds every instance of every cell of the pins table that the netlist ORFS read holds, by name, and no other" {
    set syn [bt::syn_text]
    set fin [bt::routed_text]
    foreach cell [spec::cells] {
        set a [lsort [bt::instances_of $syn $cell]]
        set b [lsort [bt::instances_of $fin $cell]]
        if {![llength $a] || $a ne $b} { fail "$cell: 1_2_yosys.v {$a}, 6_final.v {$b}" }
    }
    set f [bt::kept $fin]
    if {[llength $f]} { fail "failures {$f}" }
    set summary [tl::read_file [file join $bt::build reports block summary.txt]]
    if {![regexp -line {^orfs: pass .*each instance under its name in the netlist ORFS read} $summary]} { fail "summary.txt has no such pass for orfs:\n$summary" }
}

foreach cell [spec::cells] {
    fault "block orfs: a copy of the routed netlist with one instance of $cell renamed (one lost, one added, the count unchanged) fails naming both, $cell alone" [string map [list CELL $cell] {
        set fin [bt::routed_text]
        set inst [lindex [bt::instances_of $fin CELL] 0]
        set text [bt::renamed $fin $inst renamed_inst]
        set n [llength [bt::instances_of $fin CELL]]
        if {[llength [bt::instances_of $text CELL]] != $n} { fail "the copy changed the count of CELL" }
        set want [list "the routed netlist lacks 1 instance of CELL that the netlist ORFS read holds: $inst" \
            "the routed netlist holds 1 instance of CELL that the netlist ORFS read does not: renamed_inst"]
        set f [bt::kept $text]
        if {$f ne $want} { fail "failures {$f}" }
    }]
}

fault "block orfs: a copy of the routed netlist without two instances of one cell fails naming both" {
    set cell [lindex [spec::cells] end]
    set fin [bt::routed_text]
    set insts [lrange [bt::instances_of $fin $cell] 0 1]
    set text $fin
    foreach inst $insts {
        lassign [bt::statement_of $text $inst] a b
        set text [string replace $text $a $b ""]
    }
    set f [bt::kept $text]
    if {$f ne [list "the routed netlist lacks 2 instances of $cell that the netlist ORFS read holds: [join $insts {, }]"]} { fail "failures {$f}" }
}

fault "block orfs: a copy of the routed netlist with one instance statement of a cell written twice fails naming it" {
    set cell [lindex [spec::cells] 0]
    set fin [bt::routed_text]
    set inst [lindex [bt::instances_of $fin $cell] 2]
    lassign [bt::statement_of $fin $inst] a b s
    set text [string replace $fin $a $b "$s\n$s"]
    set f [bt::kept $text]
    if {$f ne [list "the routed netlist names 1 instance of $cell twice: $inst"]} { fail "failures {$f}" }
}

fault "block orfs: the kept-instance check on an empty cell list fails" {
    set f [block::judge_kept_instances {} {} {}]
    if {$f ne [list "no cell judged: the cell list of the pins table is empty"]} { fail "failures {$f}" }
}

# ---- the three-state arcs in the block's timing (flow/sta.tcl) --------------------------------------

gate "block timing.md of the main build: every arc of every three-state cell timed at every corner through the cell's enable and output, as sta.log's paths show" {
    set text [tl::read_file [file join $bt::build reports block timing.md]]
    set log [tl::read_file [file join $bt::build reports block sta.log]]
    foreach c [spec::corners] {
        foreach t [bt::ts_cells] {
            lassign $t cell en out
            foreach {arc edges} $bt::ts_arcs {
                lassign $edges ee oe label
                if {![regexp -line "^\\| $c \\| $cell \\| $label \\| (\\S+)/$en -> (\\S+)/$out \\| \\S+ \\| \\S+ \\| (-?\[0-9.\]+) \\| timed \\|\$" $text -> i1 i2 slack]} {
                    fail "timing.md has no timed row for $cell $label at $c"
                }
                if {$i1 ne $i2} { fail "$cell $label at $c: through $i1/$en and $i2/$out" }
                # The section of sta.log: the path's step through the instance at the arc's edges.
                set i [string first "@@ section three_state $c $cell $arc\n" $log]
                if {$i < 0} { fail "sta.log has no section for $cell $arc at $c" }
                set j [string first "\n@@ " $log [expr {$i + 1}]]
                set sec [string range $log $i $j]
                set m [dict create rise ^ fall v]
                set rm [dict create rise {\^} fall v]
                set q [string map {[ \\[ ] \\] . \\.} $i1]
                set pat [format {\n\s*[0-9.]+\s+[0-9.]+ %s %s/%s \(%s\)\n\s*[0-9.]+\s+[0-9.]+ %s %s/%s \(%s\)\n} \
                    [dict get $rm $ee] $q $en $cell [dict get $rm $oe] $q $out $cell]
                if {![regexp $pat $sec]} { fail "sta.log's section for $cell $arc at $c has no step $i1/$en [dict get $m $ee] -> $i1/$out [dict get $m $oe]:\n$sec" }
                if {![regexp -line "^\\s*$slack\\s+slack \\(MET\\)\$" $sec]} { fail "$cell $arc at $c: slack $slack of timing.md not in sta.log" }
            }
        }
    }
}

gate "block verdict of a made-up report: every three-state arc with its path passes" {
    set v [sta::judge [bt::made_up {}]]
    if {[llength [dict get $v failures]]} { fail "failures: [dict get $v failures]" }
    set n [llength [dict get $v three_state]]
    set want [expr {[llength [spec::corners]] * [llength [bt::ts_cells]] * 4}]
    if {$n != $want} { fail "$n three-state rows, expected $want" }
    foreach r [dict get $v three_state] { if {[lindex $r end] ne "timed"} { fail "row {$r}" } }
}

# Each corner, three-state cell and arc in turn: the fault in that section alone.
foreach {what lines reason} {
    {without a path ("No paths found.")} {{No paths found.}} {no path through * the arc is not timed}
    {without an instance of the cell} {{No instance of CELL.}} {the block has no instance of CELL}
    {with an empty section} {{}} {no path reported through *}
} {
    fault "block verdict of a made-up report: one three-state arc $what fails naming it, the others timed (each corner, cell and arc in turn)" [string map [list LINES [list $lines] REASON $reason] {
        foreach c [spec::corners] {
            foreach t [bt::ts_cells] {
                lassign $t cell en out
                foreach {arc edges} $bt::ts_arcs {
                    set label [lindex $edges 2]
                    set sec [string map [list CELL $cell] LINES]
                    set v [sta::judge [bt::made_up [dict create "three_state $c $cell $arc" $sec]]]
                    set f [dict get $v failures]
                    if {[llength $f] != 1 || ![string match "three-state arc $label of $cell at $c: [string map [list CELL $cell] {REASON}]" [lindex $f 0]]} {
                        fail "$cell $arc at $c: failures {$f}"
                    }
                    foreach r [dict get $v three_state] {
                        set mine [expr {[lindex $r 0] eq $c && [lindex $r 1] eq $cell && [lindex $r 2] eq $label}]
                        if {$mine == ([lindex $r end] eq "timed")} { fail "$cell $arc at $c: row {$r}" }
                    }
                }
            }
        }
    }]
}

fault "block verdict of a made-up report: a three-state section missing fails naming it" {
    lassign [lindex [bt::ts_cells] 0] cell
    set c [lindex [spec::corners] end]
    set f [dict get [sta::judge [bt::made_up [dict create "three_state $c $cell disable_fall" ""]]] failures]
    if {$f ne [list "no three-state report of $cell disable 1->Z at corner $c"]} { fail "failures {$f}" }
}

fault "block verdict of a made-up report: each three-state arc's section holding another arc's path (wrong edges) fails" {
    lassign [lindex [bt::ts_cells] 0] cell en out
    set c [lindex [spec::corners] 0]
    foreach {arc other} {enable_rise enable_fall enable_fall enable_rise disable_rise disable_fall disable_fall disable_rise enable_rise disable_rise} {
        set lines [bt::ts_path_lines $c $cell "bus\[3\].drv" $en $out {*}[lrange [dict get $bt::ts_arcs $other] 0 1]]
        set f [dict get [sta::judge [bt::made_up [dict create "three_state $c $cell $arc" $lines]]] failures]
        if {[llength $f] != 1 || ![string match "three-state arc * of $cell at $c: the path goes through *, not *" [lindex $f 0]]} { fail "$arc holding $other's path: failures {$f}" }
    }
}

fault "block verdict of a made-up report: a three-state path whose step leaves the enable for another cell's pin fails" {
    lassign [lindex [bt::ts_cells] 0] cell en out
    set c [lindex [spec::corners] 0]
    set lines [bt::ts_path_lines $c $cell "bus\[3\].drv" $en $out fall rise]
    set lines [lmap l $lines {expr {[string match "*bus\\\[3\\\].drv/$out ($cell)" $l] ? [string map [list "/$out ($cell)" "/Y (sg13g2_inv_1)"] $l] : $l}}]
    set f [dict get [sta::judge [bt::made_up [dict create "three_state $c $cell enable_rise" $lines]]] failures]
    if {[llength $f] != 1 || ![string match "*the path leaves bus\\\[3\\\].drv/$en ($cell) for bus\\\[3\\\].drv/Y (sg13g2_inv_1)*" [lindex $f 0]]} { fail "failures {$f}" }
}

fault "block verdict of a made-up report: a three-state section with a line the reader does not know fails" {
    lassign [lindex [bt::ts_cells] 0] cell en out
    set c [lindex [spec::corners] 0]
    set lines [linsert [bt::ts_path_lines $c $cell "bus\[3\].drv" $en $out fall rise] 5 "%% garbled %%"]
    set f [dict get [sta::judge [bt::made_up [dict create "three_state $c $cell enable_rise" $lines]]] failures]
    if {[llength $f] != 1 || ![string match "*unparsed line in a three-state path report: %% garbled %%" [lindex $f 0]]} { fail "failures {$f}" }
}

fault "block verdict of a made-up report: a three-state section with two paths fails" {
    lassign [lindex [bt::ts_cells] 0] cell en out
    set c [lindex [spec::corners] 0]
    set one [bt::ts_path_lines $c $cell "bus\[3\].drv" $en $out fall rise]
    set f [dict get [sta::judge [bt::made_up [dict create "three_state $c $cell enable_rise" [concat $one $one]]]] failures]
    if {[llength $f] != 1 || ![string match "*more than one path reported" [lindex $f 0]]} { fail "failures {$f}" }
}

# A copy of the project's Liberty of CORNER in DIR/lib (the other corners copied unchanged) with the timing
# group of TYPE in the cell CELL's output pin removed (found here with tl::brace_block); returns DIR/lib.
proc bt::libs_without_group {dir corner cell type} {
    set libs [file join $dir lib]
    file mkdir $libs
    foreach c [spec::corners] {
        set f [block::project_liberty [dict get [bt::inputs] libs] $c]
        set text [tl::read_file $f]
        if {$c eq $corner} {
            lassign [tl::brace_block $text "cell \\($cell\\)"] cs co cc
            set from $co
            set done 0
            while {!$done} {
                lassign [tl::brace_block $text {timing \(\)} $from] ts to tc
                if {$ts > $cc} { error "$cell has no timing group of type $type" }
                if {[regexp "timing_type : $type;" [string range $text $to $tc]]} {
                    set text [string replace $text $ts $tc ""]
                    set done 1
                } else {
                    set from $tc
                }
            }
        }
        tl::write_file [file join $libs [file tail $f]] $text
    }
    return $libs
}

# OpenSTA takes a cell's timing arcs from the Liberty read first (the first corner's) and the other
# corners' tables for those arcs (a group missing there is its Warning 1111, "timing group tristate
# disable not found in cell LIB/CELL").
fault "block STA with a copy of the first corner's Liberty lacking the three_state_disable group of a three-state cell fails naming both disable arcs of that cell at every corner, the other arcs timed" {
    lassign [lindex [bt::ts_cells] 0] cell
    set first [lindex [spec::corners] 0]
    set d [tl::scratch sta_no_disable]
    set libs [bt::libs_without_group $d $first $cell three_state_disable]
    set out [bt::sta_fail "no three_state_disable group" $d -libs $libs]
    set rep [tl::read_file [file join $d reports block timing.md]]
    foreach t [bt::ts_cells] {
        set tcell [lindex $t 0]
        foreach {arc edges} $bt::ts_arcs {
            set label [lindex $edges 2]
            set w [expr {$tcell eq $cell && [string match disable* $arc] ? "FAIL" : "timed"}]
            foreach corner [spec::corners] {
                if {![regexp -line [format {^\| %s \| %s \| %s \| .* \| ([^|]+) \|$} $corner $tcell $label] $rep -> v] || ![string match "$w*" $v]} {
                    fail "$tcell $label at $corner: verdict [expr {[info exists v] ? $v : {none}}], expected $w"
                }
                unset -nocomplain v
                if {$w eq "FAIL"} { bt::expect_text $out "three-state arc $label of $cell at $corner: no path through" "$label at $corner" }
            }
        }
    }
}

fault "block STA with a copy of another corner's Liberty lacking the three_state_disable group of a three-state cell fails on OpenSTA's warning naming the group and the cell" {
    lassign [lindex [bt::ts_cells] 0] cell
    set c [lindex [spec::corners] end]
    if {$c eq [lindex [spec::corners] 0]} { fail "the specification names one corner" }
    set d [tl::scratch sta_no_disable_other]
    set libs [bt::libs_without_group $d $c $cell three_state_disable]
    set out [bt::sta_fail "no three_state_disable group at $c" $d -libs $libs]
    set lib [file rootname [file tail [block::project_liberty $libs $c]]]
    bt::expect_text $out "Warning 1111: cell \\S+/$cell TE_B -> Z timing group tristate disable not found in cell $lib/$cell" "group at $c"
}

fault "block STA with a copy of the first corner's Liberty lacking the three_state_enable group of a three-state cell fails naming both enable arcs" {
    lassign [lindex [bt::ts_cells] end] cell
    set d [tl::scratch sta_no_enable]
    set libs [bt::libs_without_group $d [lindex [spec::corners] 0] $cell three_state_enable]
    set out [bt::sta_fail "no three_state_enable group" $d -libs $libs]
    foreach c [spec::corners] {
        bt::expect_text $out "three-state arc enable Z->1 of $cell at $c: no path through" "enable Z->1 at $c"
        bt::expect_text $out "three-state arc enable Z->0 of $cell at $c: no path through" "enable Z->0 at $c"
    }
}

# ---- OpenSTA's one allowed warning: no transition table at a three_state_disable group -------------
# The specification's Liberty form writes the disable group without transition tables, and OpenSTA's
# Liberty reader warns "Warning 1210: LIB line N, missing rise_transition." (and fall_transition) at the
# group's first line. flow/sta.tcl takes that warning at those lines of the project's Liberty as the form;
# any other warning fails. The line numbers are found here by a search of this file's own.

gate "block STA output: OpenSTA's missing-transition warning at a three_state_disable group's first line of the project's Liberty is taken as the form and listed" {
    set d [tl::scratch warn_allowed]
    set lib [file join $d x.lib]
    tl::write_file $lib "library (x) {\n  cell (c) {\n    pin (Z) {\n      timing () {\n        related_pin : \"TE_B\";\n        timing_type : three_state_disable;\n      }\n    }\n  }\n}\n"
    set n [lindex [bt::group_lines [tl::read_file $lib] three_state_disable] 0]
    if {$n ne "4"} { fail "the made-up Liberty's group opens at line $n" }
    set out "Warning 1210: $lib line $n, missing rise_transition.\nWarning 1210: $lib line $n, missing fall_transition.\n@@ done\n"
    set p [sta::split_output $out [dict create $lib [sta::disable_group_lines $lib]]]
    if {[llength [dict get $p problems]]} { fail "problems: [dict get $p problems]" }
    if {[llength [dict get $p allowed]] != 2} { fail "allowed {[dict get $p allowed]}" }
}

fault "block STA output: the missing-transition warning at another line, of another file, or of another number fails" {
    set d [tl::scratch warn_other]
    set lib [file join $d x.lib]
    tl::write_file $lib "library (x) {\n  cell (c) {\n    pin (Z) {\n      timing () {\n        related_pin : \"TE_B\";\n        timing_type : three_state_disable;\n      }\n      timing () {\n        related_pin : \"A\";\n        timing_type : combinational;\n      }\n    }\n  }\n}\n"
    set dis [lindex [bt::group_lines [tl::read_file $lib] three_state_disable] 0]
    set comb [lindex [bt::group_lines [tl::read_file $lib] combinational] 0]
    set allowed [dict create $lib [sta::disable_group_lines $lib]]
    foreach line [list "Warning 1210: $lib line $comb, missing rise_transition." \
            "Warning 1210: [file join $d y.lib] line $dis, missing rise_transition." \
            "Warning 1211: $lib line $dis, missing rise_transition." \
            "Warning 1210: $lib line $dis, missing cell_rise."] {
        set p [sta::split_output "$line\n@@ done\n" $allowed]
        if {[dict get $p problems] ne [list $line]} { fail "'$line': problems {[dict get $p problems]}" }
    }
}

fault "block STA with a copy of the project's Liberty whose combinational group of a three-state cell lacks its rise_transition fails on OpenSTA's warning" {
    lassign [lindex [bt::ts_cells] 0] cell
    set d [tl::scratch sta_no_rise_transition]
    set libs [file join $d lib]
    file mkdir $libs
    set first [lindex [spec::corners] 0]
    foreach c [spec::corners] {
        set f [block::project_liberty [dict get [bt::inputs] libs] $c]
        set text [tl::read_file $f]
        if {$c eq $first} {
            lassign [tl::brace_block $text "cell \\($cell\\)"] cs co cc
            set from $co
            while 1 {
                lassign [tl::brace_block $text {timing \(\)} $from] ts to tc
                if {$ts > $cc} { fail "$cell has no combinational group" }
                if {[regexp {timing_type : combinational;} [string range $text $to $tc]]} break
                set from $tc
            }
            lassign [tl::brace_block $text {rise_transition \(} $to] rs ro rc
            if {$rc > $tc} { fail "the combinational group of $cell has no rise_transition" }
            set text [string replace $text $rs $rc ""]
        }
        tl::write_file [file join $libs [file tail $f]] $text
    }
    set out [bt::sta_fail "no rise_transition" $d -libs $libs]
    bt::expect_text $out {Warning 1210: \S+ line \d+, missing rise_transition\.} "missing rise_transition"
}

fault "block gate fails before ORFS when yosys is not on PATH (the netlist step cannot flatten)" {
    set d [tl::scratch no_yosys]
    set ydir [file dirname [lindex [auto_execok yosys] 0]]
    set keep {}
    foreach p [split $::env(PATH) :] { if {$p ne $ydir && ![file executable [file join $p yosys]]} { lappend keep $p } }
    lassign [tl::run env PATH=[join $keep :] FLOW_HOME=[file join $d no_orfs] [info nameofexecutable] [file join $::tl::root flow block.tcl] -build $d] code out
    if {$code != 1} { fail "exit $code, expected 1:\n$out" }
    set why [tl::read_file [file join $d results block.fail]]
    if {![string match "*tool 'yosys' is not on PATH*" $why]} { fail "block.fail: $why" }
    if {[file exists [file join $d block orfs]]} { fail "ORFS was started" }
}
