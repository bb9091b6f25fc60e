# The lvs gate (flow/lvs.tcl): the kit's KLayout LVS of the cell, the positional wrapper, the port order.
# The port-order part has its own tests (test_portorder.tcl); here the gate runs with -parts "cell
# wrapper" unless a case needs the whole gate. Each LVS deck run takes 3-6 s. The fixed list of damages,
# on every cell, is in test_lvs_damage.tcl; the garbled inputs here judge the first cell alone (-cell).
source [file join $::tl::root tests signoff_lib.tcl]

# The cell and wrapper parts on a scratch copy of the product, run once and shared by the cases that
# read its output or logs (a proc, so that no case depends on another having run first).
set ::lvs_product_run ""
proc lvs_product_run {} {
    if {$::lvs_product_run eq ""} {
        set b [so::build lvs_product {gds cdl}]
        set ::lvs_product_run [list $b [so::step lvs.tcl -build $b -parts {cell wrapper}]]
    }
    return $::lvs_product_run
}

gate "lvs: the cell and its positional wrapper match the xschem netlist" {
    lassign [lvs_product_run] b r
    lassign $r code out
    lassign [so::verdict $out] v text
    if {$code != 0 || $v ne "pass"} { fail "exit $code: [string range $out end-800 end]" }
}

gate "lvs: every deck run prints when it starts and when it ends (progress)" {
    lassign [lvs_product_run] b r
    set out [lindex $r 1]
    foreach top [list $so::cell wrap_$so::cell] {
        if {![regexp -line "^lvs: kit LVS \\(run_lvs\\.py\\) of $top .*: started at \\d\\d:\\d\\d:\\d\\d$" $out]
            || ![regexp -line "^lvs: kit LVS \\(run_lvs\\.py\\) of $top .*: ended at \\d\\d:\\d\\d:\\d\\d after \\d+ s, exit code 0$" $out]} {
            fail "no start and end lines for the run on $top: $out"
        }
    }
}

# -parts narrows the check: without a scratch folder the run stops; with one its verdict goes there.
gate "lvs -parts: without a scratch folder it stops (exit 2); with -scratch its verdict goes there; build/results untouched" {
    set product [file join $::tl::build results]
    set before [so::results_snapshot $product]
    lassign [so::step lvs.tcl -parts portorder] code out
    assert {$code == 2 && [string match "*-parts narrow*give -scratch DIR*" $out]} "exit $code: $out"
    lassign [so::step lvs.tcl -parts {}] code out
    assert {$code == 2 && [string match "*-parts names no part*" $out]} "-parts {}: exit $code: $out"
    set b [so::build lvs_parts_scratch {cdl lef}]
    set s [tl::scratch lvs_parts_verdict]
    lassign [so::step lvs.tcl -build $b -scratch $s -parts nopart] code out
    assert {$code == 2 && [string match "*unknown part 'nopart'*" $out]} "-parts nopart: exit $code: $out"
    so::expect_pass lvs.tcl -build $b -scratch $s -parts portorder
    assert {[file exists $s/results/lvs.pass]} "no $s/results/lvs.pass"
    assert {![file exists $b/results/lvs.pass] && ![file exists $b/results/lvs.fail]} "a verdict under the -build folder too"
    assert {[so::results_snapshot $product] eq $before} "build/results changed"
}

fault "lvs: a deck log cut before its verdict fails, the whole log passes" {
    set d [tl::scratch lvs_cutlog]
    set log [file join [lindex [lvs_product_run] 0] reports lvs $so::cell cell $so::cell.log]
    so::expect_pass lvs.tcl -build $d -judge $log
    set t [tl::read_file $log]
    set cut [string first "Congratulations" $t]
    if {$cut < 0} { fail "the product's log has no Congratulations line" }
    tl::write_file [file join $d cut.log] [string range $t 0 [expr {$cut - 1}]]
    so::expect_fail {no LVS verdict} lvs.tcl -build $d -judge [file join $d cut.log]
    so::expect_fail {missing LVS log} lvs.tcl -build $d -judge [file join $d none.log]
}

so::garbled_file lvs lvs.tcl gds {run_lvs\.py exited|no LVS verdict|lvs_wrap\.py exited .*cannot read|don't match} -parts {cell wrapper} -cell $so::cell
so::garbled_file lvs_cdl lvs.tcl cdl {run_lvs\.py exited|no LVS verdict|don't match|no complete \.subckt} -parts {cell wrapper} -cell $so::cell
so::garbled_env lvs lvs.tcl -parts {cell wrapper} -cell $so::cell
