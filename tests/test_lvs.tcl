# The lvs gate (flow/lvs.tcl): the kit's KLayout LVS of the cell, the positional wrapper, the port order.
# The product's run is make's lvs stage in this build (every cell, every part): its verdict, summary,
# logs and output are read here. The port-order part has its own tests (test_portorder.tcl); the runs
# made here use -parts "cell wrapper" unless a case needs the whole gate. Each LVS deck run takes 3-9 s.
# The fixed list of damages, on every cell, is in test_lvs_damage.tcl; the garbled inputs here judge the
# first cell alone (-cell).
source [file join $::tl::root tests signoff_lib.tcl]

# The product's own LVS run in this build (make's lvs stage on every cell of the pins table:
# build/results/lvs.pass, build/reports/lvs/, its output in build/logs/lvs.log; tl::stage_run), shared
# by the cases that read its verdict, summary, logs or output: {build {code output}}. Every file read
# must be no older than any cell's GDS and CDL (else the run judged earlier inputs and the case fails
# saying so).
proc lvs_product_run {} {
    set inputs {}
    foreach c $so::cells { lappend inputs [so::product gds $c] [so::product cdl $c] }
    lassign [tl::stage_run lvs [list reports/lvs/summary.txt reports/lvs/$so::cell/cell/$so::cell.log] $inputs] b code out
    return [list $b [list $code $out]]
}

gate "lvs: the cell and its positional wrapper match the xschem netlist" {
    lassign [lvs_product_run] b r
    lassign $r code out
    lassign [so::verdict $out] v text
    if {$code != 0 || $v ne "pass"} { fail "exit $code: [string range $out end-800 end]" }
    # Every cell of the pins table, the cell and the wrapper part each, on its own line of the summary.
    set summary [tl::read_file [file join $b reports lvs summary.txt]]
    foreach c $so::cells {
        foreach part {cell wrapper} {
            if {![regexp -line "^$c $part: pass: match\$" $summary]} { fail "no '$c $part: pass: match' line in the summary: $summary" }
        }
    }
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

# The reading of the product's run (tl::stage_run) on a scratch build holding copies of its verdict, log
# and summary: it reads them when they are no older than the inputs, and fails when one is older than an
# input (a run of an earlier layout), when the verdict or another file is missing, or when both verdicts
# are there.
fault "lvs: the product run's files older than a cell's GDS, or missing, or two verdicts, fail the cases that read them" {
    set d [tl::scratch stage_run]
    foreach f {results/lvs.pass logs/lvs.log reports/lvs/summary.txt} {
        file mkdir [file dirname $d/$f]
        file copy [file join $::tl::build $f] $d/$f
        file mtime $d/$f 1000000000
    }
    file mkdir $d/in
    tl::write_file $d/in/cell.gds "stand-in input\n"
    file mtime $d/in/cell.gds 999999999
    lassign [tl::stage_run lvs reports/lvs/summary.txt $d/in/cell.gds $d] b code out
    if {$code != 0 || ![string match "*VERDICT: pass lvs*" $out]} { fail "the copies as read: exit $code: [string range $out end-300 end]" }
    file mtime $d/in/cell.gds 1000000001
    if {![catch {tl::stage_run lvs reports/lvs/summary.txt $d/in/cell.gds $d} msg] || ![string match "*lvs.pass is older than*cell.gds*" $msg]} { fail "an input newer than the verdict: $msg" }
    file mtime $d/in/cell.gds 999999999
    file mtime $d/reports/lvs/summary.txt 999999998
    if {![catch {tl::stage_run lvs reports/lvs/summary.txt $d/in/cell.gds $d} msg] || ![string match "*summary.txt is older than*" $msg]} { fail "the summary older than an input: $msg" }
    file mtime $d/reports/lvs/summary.txt 1000000000
    if {![catch {tl::stage_run lvs reports/lvs/none.txt $d/in/cell.gds $d} msg] || ![string match "*missing*none.txt*" $msg]} { fail "a missing file: $msg" }
    tl::write_file $d/results/lvs.fail "from another run\n"
    if {![catch {tl::stage_run lvs {} $d/in/cell.gds $d} msg] || ![string match "*both lvs.pass and lvs.fail*" $msg]} { fail "two verdicts: $msg" }
    file delete $d/results/lvs.pass
    file mtime $d/results/lvs.fail 1000000000
    lassign [tl::stage_run lvs {} $d/in/cell.gds $d] b code out
    if {$code != 1} { fail "a fail verdict read as exit $code" }
    file delete $d/results/lvs.fail
    if {![catch {tl::stage_run lvs {} $d/in/cell.gds $d} msg] || ![string match "*no lvs.pass or lvs.fail*" $msg]} { fail "no verdict: $msg" }
}

so::garbled_file lvs lvs.tcl gds {run_lvs\.py exited|no LVS verdict|lvs_wrap\.py exited .*cannot read|don't match} -parts {cell wrapper} -cell $so::cell
so::garbled_file lvs_cdl lvs.tcl cdl {run_lvs\.py exited|no LVS verdict|don't match|no complete \.subckt} -parts {cell wrapper} -cell $so::cell
so::garbled_env lvs lvs.tcl -parts {cell wrapper} -cell $so::cell
