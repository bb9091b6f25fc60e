# Extraction capacitance (flow/pex.tcl): every net's capacitance in the extracted netlists of the project's
# cells and the kit's cells equals the total Magic's .ext gives it, within the spec's pex_net_cap_rel /
# pex_net_cap_abs_af. Planted: Magic's extresist restored (tests/patches/pex-extresist.patch), which counts
# coupling capacitance twice. Damaged copies: one net's capacitance just past each limit on each side (the
# relative limit on the project cell's smallest net it decides for, the absolute one on the kit cell's;
# every other net in place), a netlist cut short, a garbled capacitor, a missing or garbled .ext.
set ::pex_procs_only 1
source [file join $::tl::root flow pex.tcl]

set cell [lindex [spec::cells] 0]
set kitcells {}
foreach r [spec::table kit_cells] { if {[dict get $r status] eq "built"} { lappend kitcells [dict get $r kit_cell] } }
set rel [spec::limit pex_net_cap_rel]
set abs [spec::limit pex_net_cap_abs_af]

# The folder of an extracted cell's netlist and .ext in this build.
proc pex_dir {c} {
    if {$c in $::kitcells} { return [file join $::tl::build kit $c] }
    return [file join $::tl::build cells $c]
}
# Mismatched nets of CELL's netlist and .ext in DIR.
proc mismatches {dir c} {
    return [pex::cap_mismatches [pex::spice_net_caps [file join $dir $c.pex.spice] $c] \
        [pex::ext_net_caps [file join $dir $c.ext]] $::rel $::abs]
}
# A scratch copy of CELL's netlist and .ext.
proc pex_copy {name c} {
    set d [tl::scratch $name]
    foreach f [list $c.pex.spice $c.ext] { file copy [file join [pex_dir $c] $f] $d/ }
    return $d
}
# The net's total capacitance in a copy's .ext, aF.
proc ext_total {d c net} { return [dict get [pex::ext_net_caps $d/$c.ext] $net] }
# The allowed difference of a net of .ext total E.
proc allowed {e} { return [expr {max($::rel * $e, $::abs)}] }
# Sets NET's capacitance in a copy's netlist to its .ext total plus OFFSET aF, through one capacitor on
# NET whose other net keeps well inside its own limit.
proc set_net_cap {d c net offset} {
    set path $d/$c.pex.spice
    set ext [pex::ext_net_caps $d/$c.ext]
    set spice [pex::spice_net_caps $path $c]
    set diff [dict create]
    dict for {n e} $ext { dict set diff $n [expr {([dict exists $spice $n] ? [dict get $spice $n] : 0.0) - $e}] }
    set delta [expr {[dict get $ext $net] + $offset - [dict get $spice $net]}]
    set lines [split [tl::read_file $path] \n]
    set best ""; set room 0
    set i 0
    foreach l $lines {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.]+)f} $l -> a b v] && $net in [list $a $b] && $a ne $b} {
            set other [expr {$a eq $net ? $b : $a}]
            set r [expr {[allowed [dict get $ext $other]] - abs([dict get $diff $other] + $delta)}]
            if {$v * 1e3 + $delta >= 0 && $r > $room} { set best $i; set room $r }
        }
        incr i
    }
    if {$best eq "" || $room < 0.3 * [allowed [dict get $ext $net]]} { error "$path: no capacitor on $net to change by $delta aF" }
    regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.]+)f(.*)$} [lindex $lines $best] -> name a b v rest
    lset lines $best [format "%s %s %s %.6ff%s" $name $a $b [expr {$v + $delta / 1e3}] $rest]
    tl::write_file $path [join $lines \n]
}
# Fails unless the copy's mismatches are exactly NET.
proc expect_only {d c net} {
    set bad [mismatches $d $c]
    assert {[llength $bad] == 1 && [string match "$net:*" [lindex $bad 0]]} "expected only $net to fail, got {$bad}"
}
# Of the nets whose limit is the relative one (REL) or the absolute one (ABS), the smallest of CELL.
proc net_under {c which} {
    set best ""
    dict for {n e} [pex::ext_net_caps [file join [pex_dir $c] $c.ext]] {
        set decides [expr {$which eq "rel" ? $::rel * $e > 2 * $::abs : $::rel * $e < 0.5 * $::abs && $e > 2 * $::abs}]
        if {$decides && ($best eq "" || $e < [lindex $best 1])} { set best [list $n $e] }
    }
    if {$best eq ""} { error "$c has no net whose $which limit decides" }
    return [lindex $best 0]
}

gate "pex gate passed in this build" {
    if {![file exists $::tl::build/results/pex.pass]} { fail "build/results/pex.pass missing" }
}
foreach c [concat [list $cell] $kitcells] {
    gate "$c: every net's capacitance in the extracted netlist is its total in Magic's .ext" [list apply {{c} {
        set bad [mismatches [pex_dir $c] $c]
        assert {![llength $bad]} "[join $bad {; }]"
        # No net of the .ext above the absolute limit may be left out of the netlist.
        set spice [pex::spice_net_caps [file join [pex_dir $c] $c.pex.spice] $c]
        dict for {n e} [pex::ext_net_caps [file join [pex_dir $c] $c.ext]] {
            if {$e > $::abs} { assert {[dict exists $spice $n]} "net $n ($e aF) is not in the netlist" }
        }
    }} $c]
}

# The relative limit on the project cell's smallest net it decides for; the absolute limit on the kit
# cell's smallest net it decides for (the project cell has no net that small).
set kitcell [lindex $kitcells 0]
foreach {which c} [list rel $cell abs $kitcell] {
    gate "$c: a copy with one net's capacitance just inside the $which limit, each side, passes" [list apply {{which c} {
        set n [net_under $c $which]
        foreach sign {1 -1} {
            set d [pex_copy ${which}_inside_$sign $c]
            set_net_cap $d $c $n [expr {$sign * 0.5 * [allowed [ext_total $d $c $n]]}]
            set bad [mismatches $d $c]
            assert {![llength $bad]} "[join $bad {; }]"
        }
    }} $which $c]
    foreach sign {1 -1} {
        fault "pex check fails on one net of $c just past the $which limit ([expr {$sign > 0 ? "high" : "low"}]), the other nets in place" [list apply {{which c sign} {
            set n [net_under $c $which]
            set d [pex_copy ${which}_past_$sign $c]
            set_net_cap $d $c $n [expr {$sign * 1.5 * [allowed [ext_total $d $c $n]]}]
            expect_only $d $c $n
        }} $which $c $sign]
    }
}

fault "pex check fails on a netlist cut before .ends" {
    set d [pex_copy cut $cell]
    set t [tl::read_file $d/$cell.pex.spice]
    tl::write_file $d/$cell.pex.spice [string range $t 0 [expr {[string first ".ends" $t] - 1}]]
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*.ends*" $msg]} "failed for another reason: $msg"
}
fault "pex check fails on a capacitor whose value is garbled" {
    set d [pex_copy garbled_c $cell]
    set t [tl::read_file $d/$cell.pex.spice]
    assert {[regsub -line {^(C\S*\s+\S+\s+\S+\s+)[0-9.]+f} $t {\1zz} t] == 1} "no capacitor to garble"
    tl::write_file $d/$cell.pex.spice $t
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*unparsed line*" $msg]} "failed for another reason: $msg"
}
fault "pex check fails without the .ext" {
    set d [pex_copy no_ext $cell]
    file delete $d/$cell.ext
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
}
fault "pex check fails on a .ext line it does not know" {
    set d [pex_copy garbled_ext $cell]
    tl::write_file $d/$cell.ext "[tl::read_file $d/$cell.ext]\nmerge \"A0\" \"A1\" 0\n"
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*unparsed line*" $msg]} "failed for another reason: $msg"
}

fault "pex gate fails with Magic's extresist restored (patch pex-extresist)" {
    set d [tl::source_copy extresist]
    tl::apply_patch pex-extresist.patch $d
    file mkdir $d/build/cells
    file copy [file join $::tl::build cells $cell] $d/build/cells/
    set out [tl::expect_fail "extresist" tclsh $d/flow/pex.tcl -root $d -cell $cell]
    assert {[string match "*not as in Magic's .ext*" $out]} "failed for another reason: [string range $out end-600 end]"
}
