# The netlist, layout and extraction steps: the product passes; a cell of the wrong height or of a width
# off the site grid fails; missing tools, a missing schematic or script, a kit named nokit and an emptied
# table of the specification fail, each for its reason (a pattern of the step's output).
# Grid steps come from the kit's tech LEF (MANUFACTURINGGRID), read by the tests' own code
# (so::kit_grid); the heights and widths just past a limit are computed from that limit. The netlist and
# pex gates' own verdicts on the product are checked in test_netlist.tcl and test_pexcap.tcl.
source [file join $::tl::root tests signoff_lib.tcl]
# The cases on a copy of the sources edit the first cell of the pins table.
set cell $so::cell
set build $::tl::build

gate "layout gate passed on the product in this build" {
    set f [file join $::tl::build results layout]
    if {![file exists $f.pass]} { fail "build/results/layout.pass missing: [expr {[file exists $f.fail] ? [tl::read_file $f.fail] : {not run}}]" }
}

# Each cell's extracted netlist against its own schematic netlist: the same devices (model, W, L), as
# many as the schematic has (the count is the schematic netlist's, never a number written here).
foreach c $so::cells {
    gate "$c: the extracted netlist has the devices of the schematic netlist, as many, W and L as drawn" [list apply {{c} {
        set pex [tl::read_file [so::product pex.spice $c]]
        set sch [tl::read_file [so::product spice $c]]
        set got {}; set want {}
        foreach l [split $pex \n] {
            if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sg13_lv_\w+) .*w=([0-9.]+)u l=([0-9.]+)u} $l -> m w l]} { lappend got [format "%s %.3f %.3f" $m $w $l] }
        }
        foreach l [split $sch \n] {
            if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sg13_lv_\w+) w=([0-9.]+)u l=([0-9.]+)u} $l -> m w l]} { lappend want [format "%s %.3f %.3f" $m $w $l] }
        }
        # Every device line of the schematic netlist must have been read: a line the pattern skips would
        # leave a device out of the count.
        set lines [llength [lsearch -all -regexp [split $sch \n] {^X\S+ .* sg13_lv_\w+ }]]
        assert {[llength $want] > 0} "the schematic netlist of $c has no device read"
        assert {[llength $want] == $lines} "the schematic netlist of $c has $lines device lines, [llength $want] read"
        assert {[llength $got] == [llength $want]} "$c: [llength $got] devices extracted, the schematic netlist has [llength $want]"
        assert {[lsort $got] eq [lsort $want]} "$c: extracted {[lsort $got]} vs schematic {[lsort $want]}"
    }} $c]
}

# A copy of the sources whose cell script is edited; layout runs on the copy.
proc layout_case {name edit} {
    set d [tl::source_copy $name]
    set f $d/cells/$::cell/$::cell.tcl
    set t [tl::read_file $f]
    set t2 [uplevel 1 [list apply [list t $edit] $t]]
    if {$t2 eq $t} { error "layout_case $name: the edit changed nothing" }
    tl::write_file $f $t2
    return $d
}

# The layout step runs on a copy of the sources: it must fail with a 'VERDICT: fail layout' line matching
# the case's pattern (so::copy_expect_fail).
# The cell's width one grid step off the site grid, on each side: the copy's cell script sets the
# width it draws (its count of sites is the cell script's; the site width is the specification's)
# one grid step wider or narrower.
foreach {side n} {wider 1 narrower -1} {
    fault "layout gate fails on a width one grid step $side than a whole number of cell_width_multiple" [list apply {{side n} {
        lassign [so::kit_grid] g digits
        set d [layout_case offgrid_$side [string map [list @D [expr {$n * $g}]] {
            regsub {(\ndraw::begin [^\n]*\n)} $t "\\1set draw::width \[expr {\$draw::width + @D}\]\n"
        }]]
        set w [format %.${digits}f [expr {[spec::value row site_width] * [scan [lindex [regexp -inline {\ndraw::begin \S+ (\d+)} [tl::read_file $d/cells/$::cell/$::cell.tcl]] 1] %d] + $n * $g}]]
        so::copy_expect_fail $d "width ${w}0* um is not a multiple of cell_width_multiple [spec::limit cell_width_multiple]" layout.tcl
    }} $side $n]
}
# The row height the drawing uses moves one grid step above and below the limit cell_height; the gate
# judges by the limit.
foreach {side n} {above 1 below -1} {
    fault "layout gate fails on a cell height one grid step $side the specification's cell_height" [list apply {{side n} {
        lassign [so::kit_grid] g digits
        set d [tl::source_copy height_$side]
        set s [tl::read_file $d/docs/spec.md]
        set limit [spec::limit cell_height]
        set height [format %.${digits}f [expr {$limit + $n * $g}]]
        set row "| row_height | [spec::value row row_height] |"
        if {[string first $row $s] < 0} { fail "no row '$row' in the specification" }
        tl::write_file $d/docs/spec.md [string map [list $row "| row_height | $height |"] $s]
        so::copy_expect_fail $d "height $height um, the specification's cell_height is $limit" layout.tcl
    }} $side $n]
}
fault "layout gate fails when the cell script errors" {
    set d [layout_case broken {string map {"draw::rows" "draw::no_such_proc"} $t}]
    so::copy_expect_fail $d {the layout script failed: .*no_such_proc} layout.tcl
}
fault "layout gate fails without the cell script" {
    set d [tl::source_copy noscript]
    file delete $d/cells/$cell/$cell.tcl
    so::copy_expect_fail $d "missing file: .*$cell.tcl" layout.tcl
}
# Each table the layout step reads, emptied in a copy of the specification.
foreach {table pattern} {
    pins   {pins table lists no cell}
    row    {the layout script failed: .*table 'row' has no row}
    limits {the specification's limits: .*table 'limits' has no row 'cell_height'}
} {
    fault "layout gate fails with the specification's $table table emptied" [list apply {{table pattern} {
        set d [tl::source_copy empty_$table]
        tl::empty_table $d/docs/spec.md $table
        so::copy_expect_fail $d $pattern layout.tcl
    }} $table $pattern]
}
fault "netlist gate fails without the schematic" {
    set d [tl::source_copy nosch]
    file delete $d/cells/$cell/$cell.sch
    set out [tl::expect_fail "no schematic" tclsh $d/flow/netlist.tcl -root $d]
    assert {[regexp "VERDICT: fail netlist missing file: \\S*$cell.sch" $out]} "failed for another reason: $out"
}
fault "netlist gate fails on a garbled schematic" {
    set d [tl::source_copy garbledsch]
    # The first half of the schematic: the file ends inside a device's attribute block.
    set t [tl::read_file $d/cells/$cell/$cell.sch]
    tl::write_file $d/cells/$cell/$cell.sch [string range $t 0 [expr {[string length $t] / 2}]]
    set out [tl::expect_fail "garbled schematic" tclsh $d/flow/netlist.tcl -root $d]
    assert {[regexp {VERDICT: fail netlist .*(did not write|has no \.subckt|has no \S+-prefixed|devices)} $out]} "failed for another reason: $out"
}
foreach {step tool} {netlist xschem layout magic pex magic} {
    fault "$step gate fails when $tool is not on PATH" [list apply {{step tool} {
        set d [tl::source_copy no$tool$step]
        file mkdir $d/bin
        foreach t {tclsh xschem magic} { if {$t ne $tool} { file link -symbolic $d/bin/$t [auto_execok $t] } }
        if {$step eq "pex"} { file mkdir $d/build; file copy $::tl::build/cells $d/build/ }
        set save $::env(PATH); set ::env(PATH) $d/bin
        set r [tl::run [file join $d/bin tclsh] $d/flow/$step.tcl -root $d]
        set ::env(PATH) $save
        assert {[lindex $r 0] != 0} "passed without $tool: [lindex $r 1]"
        assert {[string match "*VERDICT: fail $step tool '$tool' is not on PATH*" [lindex $r 1]]} "failed for another reason: [lindex $r 1]"
    }} $step $tool]
}
# The layout step checks the kit folder itself (signoff::kit); netlist and pex find the first kit file
# they read missing.
foreach {step pattern} {
    netlist {missing file: \S*/nokit/ihp-sg13g2/}
    layout  {the kit ihp-sg13g2 is not at \S*/nokit/ihp-sg13g2 \(no }
    pex     {missing file: \S*/nokit/ihp-sg13g2/}
} {
    fault "$step gate fails with the kit named nokit" [list apply {{step pattern} {
        set d [tl::source_copy nokit$step]
        if {$step eq "pex"} { file mkdir $d/build; file copy $::tl::build/cells $d/build/ }
        file mkdir $d/nokit
        set save $::env(PDK_ROOT); set ::env(PDK_ROOT) $d/nokit
        set r [tl::run tclsh $d/flow/$step.tcl -root $d]
        set ::env(PDK_ROOT) $save
        so::check_fail $pattern {*}$r $step
    }} $step $pattern]
}
fault "pex gate fails without the layout" {
    set d [tl::scratch nomag]
    set out [tl::expect_fail "no mag" tclsh $::tl::root/flow/pex.tcl -build $d -cell $cell]
    assert {[regexp "VERDICT: fail pex missing file: \\S*$cell.mag" $out]} "failed for another reason: $out"
}
