# The fixed list of damages the lvs gate (flow/lvs.tcl) must catch, on EVERY cell of the specification's
# pins table, each cell a case of its own (a miss on one cell is listed alone):
#   damage.contact       the only contact of the gate poly of the cell's first input removed (layout)
#   damage.swap_inputs   the labels of its first two inputs swapped (layout)
#   damage.device_size   one device's W one manufacturing-grid step wider in the CDL
#   damage.port_swap     its first two inputs swapped in the CDL's .subckt line: the plain LVS passes, the
#                        positional wrapper fails
# The inputs are each cell's own, in its CDL's *.PININFO order. One LVS run per kind of damage holds every
# cell's damaged copy (the gate runs one deck per cell and part, and its summary gives each cell's own
# line), so the cost is the decks: 1 per cell for each of the first three kinds, 2 for the port swap.
source [file join $::tl::root tests signoff_lib.tcl]

# One LVS run per kind of damage, run once and shared by that kind's cases: a scratch build holding
# copies of every cell's EXTS products, each cell damaged by MAKE (a lambda body on b, the build, and c,
# the cell), then flow/lvs.tcl -parts PARTS on the cells whose damage could be made (-cell; the verdict
# goes under the scratch build). Returns {build code output damage}, DAMAGE a dict cell -> "" or the
# reason its damage could not be made (that cell's case fails on it; the other cells still run).
proc damage_run {kind exts parts make} {
    if {[info exists ::damage_runs($kind)]} { return $::damage_runs($kind) }
    set b [so::build lvs_$kind $exts]
    set damage {}; set made {}
    foreach c $so::cells {
        if {[catch {apply [list {b c} $make] $b $c} msg]} {
            dict set damage $c $msg
        } else {
            dict set damage $c ""; lappend made $c
        }
    }
    set r [list none "no cell's damage could be made"]
    if {[llength $made]} { set r [so::step lvs.tcl -build $b -cell $made -parts $parts] }
    set ::damage_runs($kind) [list $b {*}$r $damage]
    return $::damage_runs($kind)
}

# The summary line of CELL's PART in a run's build: {pass|FAIL text}; an error when there is none.
proc part_line {b cell part} {
    set t [tl::read_file [file join $b reports lvs summary.txt]]
    if {![regexp -line "^$cell $part: (pass|FAIL): (.*)\$" $t -> v text]} { error "no line for $cell $part in the LVS summary: $t" }
    return [list $v $text]
}

# The case of cell C on a run: the damage was made, the gate failed with a 'VERDICT: fail lvs' line that
# names C's PART as not matching, and C's own summary line says so.
proc expect_caught {run c part} {
    lassign $run b code out damage
    if {[dict get $damage $c] ne ""} { fail "the damage of $c could not be made: [dict get $damage $c]" }
    so::check_fail "(^|; )$c $part: netlists don't match" $code $out lvs
    lassign [part_line $b $c $part] v text
    if {$v ne "FAIL" || ![string match "netlists don't match*" $text]} { fail "$c $part: $v: $text" }
}

# The first two inputs of cell C (its CDL's *.PININFO order), for the case names: "" when unread (the
# case then fails on it).
proc first_inputs {c} {
    if {[catch {lrange [so::inputs $c] 0 1} in]} { return [list "(inputs unread: $in)" ""] }
    return $in
}

foreach c $so::cells {
    lassign [first_inputs $c] in1 in2

    fault "damage.contact: lvs: $c: the only contact of the gate poly of input $in1 removed fails" [list apply {{c} {
        expect_caught [damage_run nocontact {gds cdl} cell {
            set gds [file join $b cells $c $c.gds]
            so::damage nocontact [so::product gds $c] $gds $c $c [lindex [so::inputs $c] 0]
        }] $c cell
    }} $c]

    fault "damage.swap_inputs: lvs: $c: labels $in1 and $in2 swapped in the layout fail" [list apply {{c} {
        expect_caught [damage_run swaplabels {gds cdl} cell {
            lassign [so::inputs $c] in1 in2
            so::damage swaplabels [so::product gds $c] [file join $b cells $c $c.gds] $c $c $in1 $in2
        }] $c cell
    }} $c]

    # The kit's LVS deck sets no tolerance on sg13_lv_nmos/sg13_lv_pmos (its custom device classes give
    # tolerances only to inductors and diodes), so KLayout compares W and L as equal values. One step of
    # the kit's manufacturing grid (its technology LEF's MANUFACTURINGGRID) is the least W change a layout
    # can draw: the least step past a tolerance of zero. LVS alone: the cell part only.
    fault "damage.device_size: lvs: $c: one device's W one manufacturing-grid step ([lindex [so::kit_grid] 0] um) wider in the CDL fails LVS alone" [list apply {{c} {
        expect_caught [damage_run width {gds cdl} cell {
            set cdl [file join $b cells $c $c.cdl]
            set lines [split [tl::read_file $cdl] \n]
            set i [lsearch -regexp $lines {^M\S+ .* w=[0-9.]+[un]?( |$)}]
            if {$i < 0} { error "no M line with w= in $c's CDL" }
            regexp {w=([0-9.]+)([un]?)} [lindex $lines $i] -> w unit
            set um [expr {$w * ($unit eq "n" ? 0.001 : 1.0)}]
            set line [regsub {w=[0-9.]+[un]?} [lindex $lines $i] "w=[format %.6g [expr {$um + [lindex [so::kit_grid] 0]}]]u"]
            tl::write_file $cdl [join [lreplace $lines $i $i $line] \n]
        }] $c cell
    }} $c]

    # Both tools match top-level pins by name, so the plain cell LVS passes a .subckt line with two ports
    # swapped; the wrapper, which connects the cell by position in the spec's order, must fail it. One run
    # of the whole gate (cell, wrapper, port order): the cell part must pass, the wrapper part fail.
    fault "damage.port_swap: lvs: $c: ports $in1 and $in2 swapped in the .subckt line: the plain LVS passes, the lvs gate fails on the wrapper" [list apply {{c} {
        set run [damage_run portswap {gds cdl lef} {cell wrapper portorder} {
            set cdl [file join $b cells $c $c.cdl]
            lassign [so::inputs $c] in1 in2
            set lines [split [tl::read_file $cdl] \n]
            set i [lsearch -regexp -nocase $lines "^\\.subckt $c "]
            if {$i < 0} { error "no .subckt line of $c in its CDL" }
            set ports [lrange [lindex $lines $i] 2 end]
            set a [lsearch -exact $ports $in1]; set d [lsearch -exact $ports $in2]
            if {$a < 0 || $d < 0} { error "$in1 or $in2 not on the .subckt line: $ports" }
            set ports [lreplace [lreplace $ports $a $a $in2] $d $d $in1]
            tl::write_file $cdl [join [lreplace $lines $i $i "[lrange [lindex $lines $i] 0 1] $ports"] \n]
        }]
        lassign $run b
        if {[dict get [lindex $run 3] $c] eq ""} {
            lassign [part_line $b $c cell] v text
            if {$v ne "pass"} { fail "the plain LVS of $c with ports swapped did not pass: $text" }
        }
        expect_caught $run $c wrapper
    }} $c]
}
