# Extraction capacitance (flow/pex.tcl): every net's capacitance in the extracted netlists of the project's
# cells and the kit's cells equals the total Magic's .ext gives it, within the spec's pex_net_cap_rel /
# pex_net_cap_abs_af.
# The expected values are not computed by the gate's procedures:
#   - a pair written for the test, tests/cases/pexcap_worked.ext.txt (a Magic .ext; named .txt, the repository
#     ignores *.ext as extraction output) and pexcap_worked.spice, whose net totals are worked out line by line
#     in the .spice file's comments and written out below: the gate's readers must give them;
#   - the product's files are read a second time by readers of this test (ext_totals, spice_totals,
#     written apart from flow/pex.tcl's), and those totals decide which nets a damaged copy must fail.
# Planted: Magic's extresist restored (tests/patches/pex-extresist.patch), which counts coupling
# capacitance twice. Damaged copies: one net's capacitance just past each limit on each side (the relative
# limit on the project cell's smallest net it decides for, the absolute one on the kit cell's; every other
# net in place), a netlist cut short, a garbled capacitor, a missing or garbled .ext. Each failure is
# checked for its reason.
# flow/pex.tcl sourced here defines its procs only (pex::main runs when it is the script run).
source [file join $::tl::root flow pex.tcl]

set cell [lindex [spec::cells] 0]
set kitcells {}
foreach r [spec::table kit_cells] { if {[dict get $r status] eq "built"} { lappend kitcells [dict get $r kit_cell] } }
set rel [spec::limit pex_net_cap_rel]
set abs [spec::limit pex_net_cap_abs_af]

# ---- The test's own readers ----

# Net totals of a Magic .ext, aF: the scale line's second number times each node line's capacitance
# (counted on the node and on the substrate net) and each cap line's (counted on both nets). Every line
# must start with a keyword Magic writes; any other line, or none of node/cap/substrate/scale, is an error.
proc ext_totals {path} {
    set text [tl::read_file $path]
    foreach line [split $text \n] {
        set kw [lindex [regexp -inline {^\S+} $line] 0]
        if {$kw ne "" && $kw ni {timestamp version tech style scale resistclasses parameters port node substrate cap device}} {
            error "ext_totals: $path: line '$line'"
        }
    }
    if {![regexp -line {^scale\s+\S+\s+(\S+)\s+\S+\s*$} $text -> k]} { error "ext_totals: no scale line in $path" }
    if {![regexp -line {^substrate\s+"([^"]+)"} $text -> sub]} { error "ext_totals: no substrate line in $path" }
    set sum [dict create $sub 0.0]
    set nodes [regexp -all -inline -line {^node\s+"([^"]+)"\s+\S+\s+(\S+)\s} $text]
    set caps [regexp -all -inline -line {^cap\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)\s*$} $text]
    if {[llength $nodes] / 3 != [regexp -all -line {^node\s} $text]} { error "ext_totals: a node line not read in $path" }
    if {[llength $caps] / 4 != [regexp -all -line {^cap\s} $text]} { error "ext_totals: a cap line not read in $path" }
    foreach {- n c} $nodes { dict set sum $n [expr {([dict exists $sum $n] ? [dict get $sum $n] : 0) + $c * $k}]
                             dict set sum $sub [expr {[dict get $sum $sub] + $c * $k}] }
    foreach {- a b c} $caps {
        foreach n [list $a $b] { dict set sum $n [expr {([dict exists $sum $n] ? [dict get $sum $n] : 0) + $c * $k}] }
    }
    return $sum
}

# Net totals of .subckt CELL in a SPICE netlist, aF, from its capacitor lines (value with a suffix a, f,
# p, n, u or none).
proc spice_totals {path cell} {
    set text [tl::read_file $path]
    set a [string first "\n.subckt $cell " "\n$text"]
    if {$a < 0} { error "spice_totals: no .subckt $cell in $path" }
    set e [string first "\n.ends" $text $a]
    if {$e < 0} { error "spice_totals: no .ends after .subckt $cell in $path" }
    set sum {}
    foreach line [split [string range $text $a $e] \n] {
        if {![string match -nocase c* $line]} continue
        lassign [regexp -all -inline {\S+} $line] - n1 n2 v
        if {![regexp {^([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)$} $v -> x s]} { error "spice_totals: value '$v' in '$line'" }
        set af [expr {$x * [dict get {a 1 f 1e3 p 1e6 n 1e9 u 1e12 "" 1e18} $s]}]
        foreach n [list $n1 $n2] { dict set sum $n [expr {([dict exists $sum $n] ? [dict get $sum $n] : 0) + $af}] }
    }
    return $sum
}

# SPICE totals moved onto the .ext's net names: a node NET.tK / NET.nK (extresist's split of NET or
# NET#) counts on that net.
proc on_ext_nets {spice ext} {
    set out {}
    dict for {n c} $spice {
        if {![dict exists $ext $n] && [regexp {^(.*)\.[tn]\d+$} $n -> base]} {
            if {[dict exists $ext $base]} { set n $base } elseif {[dict exists $ext $base#]} { set n $base# }
        }
        dict set out $n [expr {([dict exists $out $n] ? [dict get $out $n] : 0) + $c}]
    }
    return $out
}
# The allowed difference for a net of .ext total E.
proc allowed {e} { return [expr {max($::rel * $e, $::abs)}] }
# The nets whose SPICE total differs from the .ext total by more than allowed: a sorted list of names.
proc off_nets {spice ext} {
    set s [on_ext_nets $spice $ext]
    set bad {}
    foreach n [lsort -unique [concat [dict keys $s] [dict keys $ext]]] {
        set x [expr {[dict exists $s $n] ? [dict get $s $n] : 0.0}]
        set e [expr {[dict exists $ext $n] ? [dict get $ext $n] : 0.0}]
        if {abs($x - $e) > [allowed $e]} { lappend bad $n }
    }
    return [lsort $bad]
}
# Two dicts of totals equal within a rounding of 1e-9 relative (and the same keys).
proc same_totals {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return 0 }
    dict for {k v} $a { if {abs($v - [dict get $b $k]) > 1e-9 * max(1.0, abs($v))} { return 0 } }
    return 1
}

# ---- The pair written for the test ----
set worked_ext [file join $::tl::root tests cases pexcap_worked.ext.txt]
set worked_spice [file join $::tl::root tests cases pexcap_worked.spice]
# The totals worked out in pexcap_worked.spice's comments, aF.
set worked_ext_totals {A 34 Y 61 n1# 16 VSS 83}
set worked_spice_totals {A 34 Y 61 n1# 6 n1#.t1 4 n1.n2 6 VSS 83}

gate "pex readers: the .ext written for the test gives the totals worked out in its comments (scale 2, substrate, coupling)" {
    set got [pex::ext_net_caps $worked_ext]
    assert {[same_totals $got $worked_ext_totals]} "pex::ext_net_caps gives {$got}, worked out {$worked_ext_totals}"
    assert {[same_totals [ext_totals $worked_ext] $worked_ext_totals]} "the test's reader gives {[ext_totals $worked_ext]}"
}
gate "pex readers: the netlist written for the test gives the totals worked out in its comments (units a f p none, one subckt only)" {
    set got [pex::spice_net_caps $worked_spice worked]
    assert {[same_totals $got $worked_spice_totals]} "pex::spice_net_caps gives {$got}, worked out {$worked_spice_totals}"
    assert {[same_totals [spice_totals $worked_spice worked] $worked_spice_totals]} "the test's reader gives {[spice_totals $worked_spice worked]}"
}
gate "pex check: the pair written for the test agrees net by net (split nodes n1#.t1 and n1.n2 counted on n1#)" {
    set bad [pex::cap_mismatches [pex::spice_net_caps $worked_spice worked] [pex::ext_net_caps $worked_ext] $rel $abs]
    assert {![llength $bad]} "mismatches: $bad"
}
# C2 (A to VSS) moved by 1.5 times A's allowed difference: the nets that must fail are those whose worked-out
# total that move takes past their own allowed difference.
fault "pex check: the netlist written for the test with C2 (A-VSS) moved past A's limit fails exactly the nets the move takes past theirs" {
    set delta [expr {1.5 * [allowed [dict get $worked_ext_totals A]]}]
    set want [lsort [lmap n {A VSS} { if {$delta > [allowed [dict get $worked_ext_totals $n]]} { set n } else continue }]]
    set d [tl::scratch worked_moved]
    set t [tl::read_file $worked_spice]
    assert {[regsub -line {^C2 A VSS \S+$} $t "C2 A VSS [expr {20 + $delta}]a" t] == 1} "no C2 line"
    tl::write_file $d/worked.spice $t
    set bad [pex::cap_mismatches [pex::spice_net_caps $d/worked.spice worked] [pex::ext_net_caps $worked_ext] $rel $abs]
    set got [lsort [lmap b $bad { lindex [split $b :] 0 }]]
    assert {$got eq $want} "failed {$got}, expected {$want}: $bad"
}

# ---- The product's files ----

# The folder of an extracted cell's netlist and .ext in this build.
proc pex_dir {c} {
    if {$c in $::kitcells} { return [file join $::tl::build kit $c] }
    return [file join $::tl::build cells $c]
}
# Mismatched nets of CELL's netlist and .ext in DIR, by the gate's procedures.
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
# The net's total capacitance in a copy's .ext, aF, by the test's reader.
proc ext_total {d c net} { return [dict get [ext_totals $d/$c.ext] $net] }
# Sets NET's capacitance in a copy's netlist to its .ext total plus OFFSET aF, through one capacitor on
# NET whose other net keeps well inside its own limit (totals by the test's readers).
proc set_net_cap {d c net offset} {
    set path $d/$c.pex.spice
    set ext [ext_totals $d/$c.ext]
    set spice [on_ext_nets [spice_totals $path $c] $ext]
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
# The gate's check on a copy must fail NET alone, naming it; the test's readers must agree.
proc expect_only {d c net} {
    assert {[off_nets [spice_totals $d/$c.pex.spice $c] [ext_totals $d/$c.ext]] eq [list $net]} "the test's readers do not find $net alone off"
    set bad [mismatches $d $c]
    assert {[llength $bad] == 1 && [string match "$net: netlist *" [lindex $bad 0]]} "expected only $net to fail, got {$bad}"
}
# Of the nets whose limit is the relative one (rel) or the absolute one (abs), the smallest of CELL.
proc net_under {c which} {
    set best ""
    dict for {n e} [ext_totals [file join [pex_dir $c] $c.ext]] {
        set decides [expr {$which eq "rel" ? $::rel * $e > 2 * $::abs : $::rel * $e < 0.5 * $::abs && $e > 2 * $::abs}]
        if {$decides && ($best eq "" || $e < [lindex $best 1])} { set best [list $n $e] }
    }
    if {$best eq ""} { error "$c has no net whose $which limit decides" }
    return [lindex $best 0]
}

gate "pex gate passed on the product in this build" {
    set f [file join $::tl::build results pex]
    if {![file exists $f.pass]} { fail "build/results/pex.pass missing: [expr {[file exists $f.fail] ? [tl::read_file $f.fail] : {not run}}]" }
}
foreach c [concat [list $cell] $kitcells] {
    gate "$c: every net's capacitance in the extracted netlist is its total in Magic's .ext (the test's readers)" [list apply {{c} {
        set ext [ext_totals [file join [pex_dir $c] $c.ext]]
        set spice [spice_totals [file join [pex_dir $c] $c.pex.spice] $c]
        set bad [off_nets $spice $ext]
        assert {![llength $bad]} "nets off: $bad"
        # No net of the .ext above the absolute limit may be left out of the netlist.
        set on [on_ext_nets $spice $ext]
        dict for {n e} $ext { if {$e > $::abs} { assert {[dict exists $on $n]} "net $n ($e aF) is not in the netlist" } }
    }} $c]
    gate "$c: the gate's readers give the totals the test's readers give, and its check finds no net off" [list apply {{c} {
        set dir [pex_dir $c]
        set a [pex::ext_net_caps [file join $dir $c.ext]]; set b [ext_totals [file join $dir $c.ext]]
        assert {[same_totals $a $b]} ".ext: gate {$a}, test {$b}"
        set a [pex::spice_net_caps [file join $dir $c.pex.spice] $c]; set b [spice_totals [file join $dir $c.pex.spice] $c]
        assert {[same_totals $a $b]} "netlist: gate {$a}, test {$b}"
        set bad [mismatches $dir $c]
        assert {![llength $bad]} "[join $bad {; }]"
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
    assert {[string match "*no .subckt $cell ... .ends*" $msg]} "failed for another reason: $msg"
}
fault "pex check fails on a capacitor whose value is garbled" {
    set d [pex_copy garbled_c $cell]
    set t [tl::read_file $d/$cell.pex.spice]
    assert {[regsub -line {^(C\S*\s+\S+\s+\S+\s+)[0-9.]+f} $t {\1zz} t] == 1} "no capacitor to garble"
    tl::write_file $d/$cell.pex.spice $t
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*unparsed line*zz*" $msg]} "failed for another reason: $msg"
}
fault "pex check fails without the .ext" {
    set d [pex_copy no_ext $cell]
    file delete $d/$cell.ext
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*$cell.ext*no such file*" $msg]} "failed for another reason: $msg"
}
fault "pex check fails on a .ext line it does not know" {
    set d [pex_copy garbled_ext $cell]
    tl::write_file $d/$cell.ext "[tl::read_file $d/$cell.ext]\nmerge \"A0\" \"A1\" 0\n"
    if {![catch {mismatches $d $cell} msg]} { fail "passed: $msg" }
    assert {[string match "*unparsed line 'merge*" $msg]} "failed for another reason: $msg"
}

# The failure must speak of the .ext's own nets (extresist's split nodes counted on the net they split,
# pex::cap_mismatches), and of a port net counted high, its coupling capacitance counted twice: the
# port first in name order, as the verdict lists the nets in that order.
fault "pex gate fails with Magic's extresist restored (patch pex-extresist), a port net counted high" {
    set d [tl::source_copy extresist]
    tl::apply_patch pex-extresist.patch $d
    file mkdir $d/build/cells
    file copy [file join $::tl::build cells $cell] $d/build/cells/
    lassign [tl::run tclsh $d/flow/pex.tcl -root $d -cell $cell -scratch $d/scratch] code out
    assert {$code == 1} "exit $code, not 1: [string range $out end-600 end]"
    if {![regexp -line "^VERDICT: fail pex $cell: capacitance of \\d+ net\\(s\\) not as in Magic's .ext: (.*)$" $out -> nets]} {
        fail "failed for another reason: [string range $out end-600 end]"
    }
    assert {![regexp {(^|; )[^:; ]+\.[tn][0-9]+:} $nets]} "the failure names a split node, not a net of the .ext: $nets"
    set port [lindex [lsort [spec::value pins $cell ports]] 0]
    assert {[regexp "(^|; )$port: netlist (\\S+) aF, .ext (\\S+) aF" $nets -> - got ext] && $got > $ext} "port net $port is not named counted high: $nets"
    assert {[file exists $d/scratch/results/pex.fail]} "no verdict under the scratch folder"
}

# The extracted netlist is the same text for the same layout: pex::sort_caps gives one text whatever
# order Magic writes the capacitors in and whichever node of each it writes first.
gate "pex: sort_caps gives the same text for capacitors in another order and with their nodes swapped" {
    set lines [split [tl::read_file [file join [pex_dir $cell] $cell.pex.spice]] \n]
    set shuffled {}; set caps {}
    foreach l $lines {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)\s*$} $l -> a b v]} { lappend caps "Cx $b $a $v" } else { lappend shuffled $l }
    }
    assert {[llength $caps] > 1} "no capacitor lines in the product's netlist"
    # In the place of the first capacitor, in reverse order.
    set i [lsearch -regexp $lines {^C\S+ \S+ \S+ \S+\s*$}]
    set shuffled [linsert $shuffled $i {*}[lreverse $caps]]
    assert {[pex::sort_caps $shuffled] eq [pex::sort_caps $lines]} "different text after reordering"
    assert {[pex::sort_caps $lines] eq $lines} "the product's netlist is not in sort_caps's order"
}
