# Characterization (flow/char.tcl, flow/charlib.tcl) and the min/mean/max figures it and the reports
# write. The product checks read build/char/*/*/results.tcl as the char stage left them.
source [file join $::tl::root flow charlib.tcl]

set cells [char::project_cells]
set corners [char::corners]

# ---- min / mean / max procs on made-up inputs (tests/cases), in both orders ----

proc read_case {name} {
    set out {}
    foreach l [split [tl::read_file [file join $::tl::root tests cases $name]] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        lappend out [string trim $l]
    }
    return $out
}

# Runs every check of the min/max/worst procs of the sources under ROOT (the repository, or a patched
# copy), in a child interpreter; an error names the first check that failed.
proc check_minmax {root} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 check_minmax]
        $i eval [list source [file join $root flow charlib.tcl]]
        $i eval [list source [file join $root flow kitcompare.tcl]]
        $i eval [list source [file join $root flow resim.tcl]]
        set leak {}
        foreach l [read_case minmax_leakage.txt] { lappend leak [lindex $l 0] [lindex $l 1] }
        set rev {}
        foreach {w v} [lreverse $leak] { lappend rev $v $w }
        foreach {order per} [list listed $leak reversed $rev] {
            set s [$i eval [list char::leakage_summary $per]]
            foreach {k want} {min 101.5 max 412.25 min_state A0&A1&!S max_state !A0&A1&S} {
                if {[dict get $s $k] ne $want} { error "char::leakage_summary ($order): $k is [dict get $s $k], want $want" }
            }
            if {abs([dict get $s mean] - 246.65625) > 1e-9} { error "char::leakage_summary ($order): mean [dict get $s mean]" }
        }
        set caps [read_case minmax_capacitance.txt]
        foreach {order vals} [list listed $caps reversed [lreverse $caps]] {
            set s [$i eval [list char::min_mean_max $vals]]
            if {[dict get $s min] != 0.0031 || [dict get $s max] != 0.0059 || abs([dict get $s mean] - 0.0045) > 1e-12} {
                error "char::min_mean_max ($order): $s"
            }
            set lg [$i eval [list resim::least_greatest $vals]]
            if {$lg ne {0.0031 0.0059}} { error "resim::least_greatest ($order): $lg" }
            set items [lmap v $vals {dict create value $v}]
            set g [$i eval [list resim::greatest_of $items value]]
            if {[dict get $g value] != 0.0059} { error "resim::greatest_of ($order): [dict get $g value]" }
        }
        set rows [read_case minmax_tables.txt]
        set a [lrange $rows 0 1]; set b [lrange $rows 2 3]; set want [lrange $rows 4 5]
        foreach {order tabs} [list listed [list $a $b] reversed [list $b $a]] {
            set got [$i eval [list char::table_max $tabs]]
            foreach gr $got wr $want { foreach x $gr y $wr { if {$x != $y} { error "char::table_max ($order): $got, want $want" } } }
        }
        set means {}
        foreach l [read_case minmax_ranking.txt] { dict set means {*}$l }
        set rmeans {}
        foreach {c m} [lreverse $means] { dict set rmeans $m $c }
        foreach {order m} [list listed $means reversed $rmeans] {
            set got [lmap p [$i eval [list kc::ranking $m]] {lindex $p 0}]
            if {$got ne {cell_b cell_c cell_a}} { error "kc::ranking ($order): $got, want cell_b cell_c cell_a" }
        }
    } finally {
        interp delete $i
    }
}

gate "min, mean, max, entry-wise greatest and ranking procs on made-up inputs, both orders" {
    check_minmax $::tl::root
}

fault "patch.leak_least: planted patch leakage-least.patch (worst-state leakage reported as the least) fails the min/max checks" {
    set d [tl::source_copy leakage_least]
    tl::apply_patch leakage-least.patch $d
    if {![catch {check_minmax $d} msg]} { fail "the min/max checks passed on the patched copy" }
    puts "the min/max checks failed on the patched copy, as they must: $msg"
}

# ---- the product: every figure of every cell and corner parsed ----

gate "char results: every figure of every cell and corner present, numeric, and consistent" {
    foreach cell $cells {
        set info [char::cell_info $cell]
        set n [llength [dict get $info inputs]]
        foreach corner $corners {
            set r [char::read_results $::tl::build $cell $corner]
            if {[dict get $r netlist source] ne "extracted"} { fail "$cell $corner: made from a [dict get $r netlist source] netlist" }
            set leak [dict get $r leakage]
            if {[dict size $leak] != (1 << $n)} { fail "$cell $corner: [dict size $leak] leakage states, want [expr {1 << $n}]" }
            dict for {w v} $leak { if {![string is double -strict $v] || $v <= 0} { fail "$cell $corner: leakage $w = '$v'" } }
            set s [dict get $r leakage_summary]
            set vals [dict values $leak]
            if {[dict get $s min] != [tcl::mathfunc::min {*}$vals] || [dict get $s max] != [tcl::mathfunc::max {*}$vals]} {
                fail "$cell $corner: leakage summary $s does not match the states"
            }
            foreach pin [dict get $info inputs] {
                foreach e {rise fall} {
                    set per [dict get $r capacitance $pin $e]
                    if {[dict size $per] != (1 << ($n - 1))} { fail "$cell $corner $pin $e: [dict size $per] states" }
                    set cs [dict get $r capacitance $pin ${e}_summary]
                    if {!([dict get $cs min] <= [dict get $cs mean] && [dict get $cs mean] <= [dict get $cs max])} { fail "$cell $corner $pin $e: $cs" }
                }
            }
            set i1 [llength [dict get $r index_1]]; set i2 [llength [dict get $r index_2]]
            set want_arcs 0
            foreach pin [dict get $info inputs] { incr want_arcs [llength [char::arcs_of $info $pin]] }
            if {[llength [dict get $r arcs]] != $want_arcs} { fail "$cell $corner: [llength [dict get $r arcs]] arcs, want $want_arcs" }
            foreach a [dict get $r arcs] {
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set t [dict get $a tables $kind]
                    if {[llength $t] != $i1} { fail "$cell $corner [dict get $a pin] $kind: [llength $t] rows" }
                    foreach row $t {
                        if {[llength $row] != $i2} { fail "$cell $corner [dict get $a pin] $kind: a row of [llength $row]" }
                        foreach v $row { if {![string is double -strict $v] || $v <= 0} { fail "$cell $corner [dict get $a pin] $kind: entry '$v'" } }
                    }
                    # More load, more delay and transition.
                    foreach row $t { if {[lindex $row end] <= [lindex $row 0]} { fail "$cell $corner [dict get $a pin] $kind: does not grow with load: $row" } }
                }
            }
        }
    }
}

gate "char gate result is a pass" {
    set p [file join $::tl::build results char.pass]
    if {![file exists $p]} { fail "no $p (run the char stage: make char)" }
}

# ---- the step fails when it cannot run ----

set cell0 [lindex $cells 0]

fault "char: a kit named nokit fails" {
    set out [tl::expect_fail "char -kit nokit" tclsh [file join $::tl::root flow char.tcl] -kit nokit -build [tl::scratch nokit] -jobs 1]
    if {![string match *nokit* $out]} { fail "the failure does not name nokit: $out" }
}

fault "char: a missing extracted netlist fails (no silent fall-back to the schematic)" {
    set b [tl::scratch no_netlist]
    set out [tl::expect_fail "char without pex" tclsh [file join $::tl::root flow char.tcl] -cell $cell0 -build $b -jobs 1]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure text: $out" }
    if {[llength [glob -nocomplain -directory $b char/$cell0/*/results.tcl]]} { fail "results were written" }
}

fault "char: a missing ngspice fails" {
    set b [tl::scratch no_ngspice]
    file mkdir $b/bin
    file link -symbolic $b/bin/tclsh [info nameofexecutable]
    set out [tl::expect_fail "char without ngspice" env PATH=$b/bin [info nameofexecutable] [file join $::tl::root flow char.tcl] -cell $cell0 -build $b -jobs 1]
    if {![string match "*ngspice*" $out]} { fail "the failure does not name ngspice: $out" }
}

fault "char: a figure missing from an ngspice log is an error, never a default" {
    set log "delay_1_0 = 1.0e-10 targ= 2e-10 trig= 1e-10\nslew_1_0 = failed\n"
    if {![catch {char::parse_figures $log {delay_1_0 slew_1_0 delay_2_0} test} msg]} { fail "parse_figures accepted a log with a failed and a missing figure" }
    if {![string match "*slew_1_0*" $msg] || ![string match "*delay_2_0*" $msg]} { fail "the error does not name both: $msg" }
}

fault "char: results made from an older extracted netlist are refused" {
    set b [tl::scratch stale]
    set corner [lindex $corners 0]
    file mkdir $b/cells/$cell0 $b/char/$cell0/$corner
    file copy [file join $::tl::build cells $cell0 $cell0.pex.spice] $b/cells/$cell0/
    set r [char::read_results $::tl::build $cell0 $corner]
    dict set r netlist path $b/cells/$cell0/$cell0.pex.spice
    char::write_results [char::results_path $b $cell0 $corner] $r
    # Unchanged: accepted; one capacitor changed: refused.
    char::read_results $b $cell0 $corner
    set fh [open $b/cells/$cell0/$cell0.pex.spice a]; puts $fh "* changed"; close $fh
    if {![catch {char::read_results $b $cell0 $corner} msg]} { fail "stale results were accepted" }
}
