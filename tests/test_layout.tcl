# The netlist, layout and extraction steps: the product passes; a cell of the wrong height or of a width
# off the site grid fails; missing tools, a missing schematic or script, and a kit named nokit fail.
set cell etchmux_mux2tg_1
set build $::tl::build

foreach g {netlist layout pex} {
    gate "$g gate passed on the product in this build" [list apply {{g build} {
        if {![file exists $build/results/$g.pass]} { fail "build/results/$g.pass missing" }
    }} $g $build]
}

gate "the extracted netlist has the 12 devices of the schematic, W and L as drawn" {
    set pex [tl::read_file $build/cells/$cell/$cell.pex.spice]
    set sch [tl::read_file $build/cells/$cell/$cell.spice]
    set got {}; set want {}
    foreach l [split $pex \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sg13_lv_\w+) .*w=([0-9.]+)u l=([0-9.]+)u} $l -> m w l]} { lappend got [format "%s %.3f %.3f" $m $w $l] }
    }
    foreach l [split $sch \n] {
        if {[regexp {^X\S+ \S+ \S+ \S+ \S+ (sg13_lv_\w+) w=([0-9.]+)u l=([0-9.]+)u} $l -> m w l]} { lappend want [format "%s %.3f %.3f" $m $w $l] }
    }
    assert {[llength $want] == 12} "schematic netlist has [llength $want] devices"
    assert {[lsort $got] eq [lsort $want]} "extracted {[lsort $got]} vs schematic {[lsort $want]}"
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

fault "layout gate fails on a width just off the site grid" {
    # The drawing procedures refuse such a width themselves; the copy drops that check so that the
    # gate's own reading of the prBoundary is what must catch it.
    set d [layout_case offgrid {string map {"set W 4.32" "set W 4.325"} $t}]
    set dt [tl::read_file $d/flow/draw.tcl]
    set dt2 [regsub {if \{abs\(\$n - round\(\$n\)\) > 1e-6\} \{ error [^\n]*\n} $dt ""]
    assert {$dt2 ne $dt} "the site check in draw.tcl was not found"
    tl::write_file $d/flow/draw.tcl $dt2
    set out [tl::expect_fail "off grid" tclsh $d/flow/layout.tcl -root $d]
    assert {[string match "*not a multiple*" $out]} "failed for another reason: $out"
}
# The row height the drawing uses moves one grid step above and below; the gate still judges by the
# limit cell_height (3.78).
foreach {side height} {above 3.785 below 3.775} {
    fault "layout gate fails on a cell height one grid step $side the specification's cell_height" [list apply {{side height} {
        set d [tl::source_copy height_$side]
        set s [tl::read_file $d/docs/spec.md]
        tl::write_file $d/docs/spec.md [string map [list "| row_height | 3.78 |" "| row_height | $height |"] $s]
        set out [tl::expect_fail $side tclsh $d/flow/layout.tcl -root $d]
        assert {[string match "*cell_height*" $out]} "failed for another reason: $out"
    }} $side $height]
}
fault "layout gate fails when the cell script errors" {
    set d [layout_case broken {string map {"draw::rows" "draw::no_such_proc"} $t}]
    tl::expect_fail "broken script" tclsh $d/flow/layout.tcl -root $d
}
fault "layout gate fails without the cell script" {
    set d [tl::source_copy noscript]
    file delete $d/cells/$cell/$cell.tcl
    tl::expect_fail "no script" tclsh $d/flow/layout.tcl -root $d
}
fault "netlist gate fails without the schematic" {
    set d [tl::source_copy nosch]
    file delete $d/cells/$cell/$cell.sch
    tl::expect_fail "no schematic" tclsh $d/flow/netlist.tcl -root $d
}
fault "netlist gate fails on a garbled schematic" {
    set d [tl::source_copy garbledsch]
    # The first half of the schematic: the file ends inside a device's attribute block.
    set t [tl::read_file $d/cells/$cell/$cell.sch]
    tl::write_file $d/cells/$cell/$cell.sch [string range $t 0 [expr {[string length $t] / 2}]]
    tl::expect_fail "garbled schematic" tclsh $d/flow/netlist.tcl -root $d
}
foreach {step tool} {netlist xschem layout magic pex magic} {
    fault "$step gate fails when $tool is not on PATH" [list apply {{step tool} {
        set d [tl::source_copy no$tool$step]
        file mkdir $d/bin
        foreach t {tclsh xschem magic} { if {$t ne $tool} { file link -symbolic $d/bin/$t [auto_execok $t] } }
        if {$step eq "pex"} { file mkdir $d/build; file copy $::tl::build/cells $d/build/ }
        set save $::env(PATH); set ::env(PATH) $d/bin
        set r [tl::run [file join $d/bin tclsh] $d/flow/$step.tcl -root $d -cell $::cell]
        set ::env(PATH) $save
        assert {[lindex $r 0] != 0} "passed without $tool: [lindex $r 1]"
    }} $step $tool]
}
foreach step {netlist layout pex} {
    fault "$step gate fails with the kit named nokit" [list apply {{step} {
        set d [tl::source_copy nokit$step]
        if {$step eq "pex"} { file mkdir $d/build; file copy $::tl::build/cells $d/build/ }
        file mkdir $d/nokit
        set save $::env(PDK_ROOT); set ::env(PDK_ROOT) $d/nokit
        set r [tl::run tclsh $d/flow/$step.tcl -root $d]
        set ::env(PDK_ROOT) $save
        assert {[lindex $r 0] != 0} "passed with PDK_ROOT=nokit: [lindex $r 1]"
    }} $step]
}
fault "pex gate fails without the layout" {
    set d [tl::scratch nomag]
    tl::expect_fail "no mag" tclsh $::tl::root/flow/pex.tcl -build $d -cell $cell
}
