# The drc gate (flow/drc.tcl) at the rule: every cell replaced by its copy whose closest Metal1 gap sits
# exactly at M1.b, and a renamed copy of the first cell (intact) beside them as a second project cell (a
# stand-in), in one DRC run that must pass. A file of its own, apart from tests/test_drc.tcl (the cases
# on the product's run and the batch of copies below the rule), so that the runner runs the two beside
# each other. Helpers: tests/drc_lib.tcl.
source [file join $::tl::root tests drc_lib.tcl]

# Every cell replaced by its copy whose closest Metal1 gap sits exactly at M1.b (the product itself when
# the copy cannot be made), and a renamed copy of the first cell (intact) named beside them in a copy of
# the specification: one DRC run, which must pass (run once, shared): {build code output damage},
# DAMAGE a dict cell -> "" or why damage.py could not make that cell's copy (that cell's case then fails;
# the others still run).
set ::drc_at_run ""
proc drc_at_run {} {
    if {$::drc_at_run eq ""} {
        set b [tl::scratch drc_at]
        set damage {}
        foreach c $so::cells {
            set f [file join $b $c.at.gds]
            if {[catch {so::damage m1gap [so::product gds $c] $f $c $c $::m1b} msg]} {
                dict set damage $c $msg
                set f [so::product gds $c]
            } else {
                dict set damage $c ""
            }
            so::put $b $c gds $f
        }
        set standin ${so::cell}_standin
        so::damage rename [so::product gds] [file join $b standin.gds] $so::cell $standin
        so::put $b $standin gds [file join $b standin.gds]
        set spec [spec_naming $b [list $standin $so::cell]]
        set ::drc_at_run [list $b {*}[so::step drc.tcl -build $b -spec $spec] $damage]
    }
    return $::drc_at_run
}

foreach c $so::cells {
    fault "drc: $c: M1.b exactly at the rule passes (every cell's copy at the rule in one run)" [list apply {{c} {
        lassign [drc_at_run] b code out damage
        if {[dict get $damage $c] ne ""} { fail "no copy of $c at the rule: [dict get $damage $c]" }
        set counts [drc_counts [file join $b reports drc summary.txt]]
        foreach part [list $c abut_$c] {
            if {![dict exists $counts $part] || [dict get $counts $part] != 0} { fail "$part not listed with 0 errors: $counts" }
        }
        lassign [so::verdict $out drc] v text
        if {$code != 0 || $v ne "pass"} { fail "exit $code, verdict $v: $text" }
    }} $c]
}

# The stand-in's own parts are judged here (the cells' copies at the rule have their own cases above).
gate "drc: a second project cell (a renamed copy of the first) sits on both sides of each cell's array, as drawn and flipped, and the kit's DRC finds no error in its parts" {
    lassign [drc_at_run] b code out
    set standin ${so::cell}_standin
    lassign [so::verdict $out drc] v text
    if {$v eq "none"} { fail "exit $code without a VERDICT line: [string range $out end-600 end]" }
    set counts [drc_counts [file join $b reports drc summary.txt]]
    foreach c [concat $so::cells [list $standin]] {
        foreach part [list $c abut_$c] { if {![dict exists $counts $part]} { fail "$part is not a part of the run: $counts" } }
    }
    foreach c $so::cells {
        set row " [array_row $b $c] "
        foreach pair [list "$standin $c " " $c $standin " "${standin}(flipped) $c " " $c ${standin}(flipped) "] {
            if {[string first $pair $row] < 0} { fail "the array of $c has no '[string trim $pair]': $row" }
        }
        set row " [array_row $b $standin] "
        foreach pair [list "$c $standin " " $standin $c " "${c}(flipped) $standin " " $standin ${c}(flipped) "] {
            if {[string first $pair $row] < 0} { fail "the array of $standin has no '[string trim $pair]': $row" }
        }
    }
    foreach part [list $standin abut_$standin] {
        if {![dict exists $counts $part] || [dict get $counts $part] != 0} { fail "$part not listed with 0 errors: $counts" }
    }
}
