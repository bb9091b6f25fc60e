# The netlist, layout and extraction steps: the product passes; a cell of the wrong height or of a width
# off the site grid fails; missing tools, a missing schematic or script, a kit named nokit and an emptied
# table of the specification fail, each for its reason (a pattern of the step's output).
# Grid steps come from the kit's tech LEF (MANUFACTURINGGRID), read by the tests' own code
# (so::kit_grid); the heights and widths just past a limit are computed from that limit. The netlist and
# pex gates' own verdicts on the product are checked in test_netlist.tcl and test_pexcap.tcl.
# The layout step's LEF writer lists the GDS's Via1 cuts in the OBS beside Metal2; no product cell draws
# Metal2, so that path runs on a stand-in cell drawn with Metal2 (the last section).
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

# ---- The LEF writer's OBS cuts, on a stand-in cell drawn with Metal2 ----
# flow/layout.tcl writes C.lef from Magic's LEF and, where a cell draws Metal2, lists the Via1 cuts of
# the GDS in the OBS beside the Metal2 (layout::obs_form). No product cell draws Metal2 (each is drawn
# in GatPoly and Metal1 alone), so these cases run the layout step on a stand-in: a copy of the sources
# holding one more cell, etchmux_m2standin_1, whose script is etchmux_mux2aoi_1's with two Via1 cuts
# (draw::via1) and a Metal2 strap (draw::rect m2) added over that cell's Metal1 strap of node y (the
# AOI22 output, column c3 at x 2.00, 0.74 to 2.75 um), and a pins-table row for it (the ports and
# function of etchmux_mux2aoi_1's row). A strap on an internal net goes to the OBS; on a pin's net
# Magic would write it in the PORT, which the step refuses. The Via1 rectangles the LEF must list are
# computed here from the centres written into the script and the cut of the kit's single-cut default
# Via1 vias (its tech LEF), in steps of the kit's manufacturing grid (so::kit_grid); nothing is read
# back with the flow's code. tests/test_lef.tcl checks lefcheck itself on a stand-in edited as GDS and
# LEF; these cases check the writer, on what Magic drew and the step wrote.
namespace eval m2 {
    variable source etchmux_mux2aoi_1
    variable cell etchmux_m2standin_1
    # Via1 centres (um): one below the Metal1 between the rows (its landing ends 0.185 under it, the
    # Metal1 spacing is 0.18), one in the PMOS row.
    variable centres {{2.00 0.87} {2.00 2.50}}
    # The Metal2 strap (um): over both Via1 landings of draw::via1 (0.29 tall, 0.20 wide).
    variable strap {1.90 0.725 2.10 2.645}
}

# V (um, decimal text) in whole steps of the kit's manufacturing grid; an error when it is off the grid.
proc m2::steps {v} {
    lassign [so::kit_grid] g
    set n [expr {double($v) / $g}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} { error "$v is not on the kit's manufacturing grid $g" }
    return $r
}

# The Via1 cut of the kit's single-cut default vias (every VIA ... DEFAULT of its tech LEF with one
# Via1 RECT), relative to the via's centre, in grid steps {x1 y1 x2 y2}; an error unless they agree.
proc m2::kit_cut {} {
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set found {}; set name ""
    foreach line [split [tl::read_file $f] \n] {
        if {[regexp -nocase {^\s*VIA\s+(\S+)\s+DEFAULT\s*$} $line -> name]} { set layer ""; set cuts {}; continue }
        if {$name eq ""} continue
        if {[regexp -nocase "^\\s*END\\s+[regsub -all {\W} $name {\\&}]\\s*\$" $line]} {
            if {[llength $cuts] == 1} { lappend found [lindex $cuts 0] }
            set name ""
            continue
        }
        if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer]} continue
        if {$layer eq "Via1" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> a b c d]} {
            lappend cuts [lmap v [list $a $b $c $d] { steps $v }]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} { error "the kit's single-cut default Via1 vias give [llength $found] cut shapes: $found" }
    return [lindex $found 0]
}

# The Via1 rectangles the stand-in's OBS must list, in grid steps, sorted.
proc m2::expected_cuts {} {
    lassign [kit_cut] x1 y1 x2 y2
    set out {}
    foreach c $m2::centres {
        lassign [lmap v $c { steps $v }] cx cy
        lappend out [list [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
    }
    return [lsort $out]
}

# The OBS of a LEF text, read here: {LAYERS RECTS}, LAYERS the OBS's LAYER names in order, RECTS a dict
# layer -> list of rectangles in grid steps. Every line of the OBS must be read.
proc m2::obs {lef} {
    set lines [split $lef \n]
    set at [lsearch -regexp $lines {^\s*OBS\s*$}]
    if {$at < 0} { error "the LEF has no OBS" }
    set layers {}; set rects {}; set layer ""
    for {set i [expr {$at + 1}]} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*END\s*$} $line]} { return [list $layers $rects] }
        if {[regexp {^\s*LAYER\s+(\S+)\s*;\s*$} $line -> layer]} { lappend layers $layer; dict set rects $layer {}; continue }
        if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line -> a b c d]} {
            if {$layer eq ""} { error "the OBS has a RECT before any LAYER" }
            dict lappend rects $layer [lmap v [list $a $b $c $d] { steps $v }]
            continue
        }
        if {[string trim $line] ne ""} { error "the OBS has an unread line '$line'" }
    }
    error "the OBS has no END"
}

# Rectangle A {x1 y1 x2 y2} inside rectangle B.
proc m2::inside {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 >= $bx1 && $ay1 >= $by1 && $ax2 <= $bx2 && $ay2 <= $by2}]
}

# The stand-in: a copy of the sources NAME with the stand-in's script and pins row, and the layout step
# run on it alone (-cell, verdict under COPY/scratch). Returns {COPY LEF-FILE}; an error unless the step
# passed.
proc m2::standin {name} {
    variable source; variable cell
    set d [tl::source_copy $name]
    set t [tl::read_file $d/cells/$source/$source.tcl]
    set add ""
    foreach c $m2::centres { append add "draw::via1 [join $c { }]\n" }
    append add "draw::rect m2 [join $m2::strap { }]\n"
    set t2 [string map [list $source $cell] $t]
    if {[regsub -all {\ndraw::finish } $t2 "\n${add}draw::finish " t2] != 1} { error "the script of $source has not one draw::finish line" }
    tl::write_file $d/cells/$cell/$cell.tcl $t2
    set s [tl::read_file $d/docs/spec.md]
    set lines [split $s \n]
    lassign [tl::table_span $lines pins] first end
    set rows [lrange $lines $first [expr {$end - 1}]]
    set row [lsearch -inline -regexp $rows "^\\|\\s*$source\\s*\\|"]
    if {$row eq ""} { error "the pins table has no row $source" }
    regsub "^\\|\\s*$source\\s*\\|" $row "| $cell |" new
    tl::write_file $d/docs/spec.md [tl::set_table $s pins [concat $rows [list $new]]]
    lassign [tl::run $so::tclsh $d/flow/layout.tcl -root $d -cell $cell -scratch $d/scratch] code out
    lassign [so::verdict $out layout] v text
    if {$code != 0 || $v ne "pass"} { error "the layout step on the stand-in: exit $code: [string range $out end-800 end]" }
    if {![file exists $d/scratch/results/layout.pass]} { error "the layout step wrote no scratch/results/layout.pass" }
    return [list $d [file join $d build cells $cell $cell.lef]]
}

# lefcheck on the stand-in's copy (its own build, the verdict under COPY/scratch): {code output}.
proc m2::lefcheck {d} {
    return [tl::run $so::tclsh $d/flow/lefcheck.tcl -root $d -cell $m2::cell -scratch $d/scratch]
}

# The cuts a lefcheck failure names as GDS Via1 cuts missing from the OBS, in grid steps, sorted.
proc m2::named_cuts {text} {
    set out {}
    foreach {- a b c d} [regexp -all -inline {the GDS Via1 cut (\S+) (\S+) (\S+) (\S+) is not an OBS Via1 RECT} $text] {
        lappend out [lmap v [list $a $b $c $d] { steps $v }]
    }
    return [lsort $out]
}

gate "layout writes the Via1 cuts into the OBS beside the Metal2 of a stand-in drawn with Metal2 (etchmux_mux2aoi_1 plus a Metal2 strap and two Via1 cuts), and lefcheck passes its LEF and GDS" {
    lassign [m2::standin layout_m2standin] d lef
    set out [file join $d build cells $m2::cell]
    # DRC-clean in Magic's check: the count Magic wrote.
    set mdrc [tl::read_file $out/$m2::cell.magdrc]
    if {![regexp {^count (\d+)\n} $mdrc -> n]} { fail "unread Magic DRC report: $mdrc" }
    assert {$n == 0} "Magic's DRC counts $n on the stand-in: [string range $mdrc 0 400]"
    # The cuts sit on the Metal1 of an internal net of the product cell (its OBS).
    lassign [m2::obs [tl::read_file [so::product lef $m2::source]]] - prod
    foreach c $m2::centres {
        lassign [lmap v $c { m2::steps $v }] cx cy
        set on 0
        foreach r [dict get $prod Metal1] { if {[m2::inside [list $cx $cy $cx $cy] $r]} { set on 1 } }
        assert {$on} "the Via1 centre $c is on no OBS Metal1 rectangle of $m2::source (its layout moved: move the stand-in's cuts)"
    }
    lassign [m2::obs [tl::read_file $lef]] layers rects
    set want [m2::expected_cuts]
    assert {"Metal2" in $layers} "the stand-in's OBS lists no Metal2: layers $layers"
    set i [lsearch -exact $layers Metal2]
    assert {$i > 0 && [lindex $layers [expr {$i - 1}]] eq "Via1"} "the OBS does not list Via1 right before Metal2 (the kit's order): layers $layers"
    set got [lsort [dict get $rects Via1]]
    assert {[llength $got] == [llength $m2::centres]} "the OBS lists [llength $got] Via1 RECTs, the test placed [llength $m2::centres] cuts"
    assert {$got eq $want} "the OBS Via1 RECTs (grid steps) {$got}, the cuts placed {$want}"
    set strap [lmap v $m2::strap { m2::steps $v }]
    foreach r [dict get $rects Metal2] { assert {[m2::inside $r $strap]} "the OBS Metal2 RECT $r (grid steps) is outside the strap drawn $strap" }
    foreach c $want {
        set on 0
        foreach r [dict get $rects Metal2] { if {[m2::inside $c $r]} { set on 1 } }
        assert {$on} "the Via1 cut $c (grid steps) lies in no OBS Metal2 RECT"
    }
    lassign [m2::lefcheck $d] code lout
    lassign [so::verdict $lout lefcheck] v text
    assert {$code == 0 && $v eq "pass"} "lefcheck on the stand-in: exit $code: [string range $lout end-800 end]"
}

# The stand-in's LEF as the step wrote it, with its Via1 cuts removed from the OBS, two ways: the
# LAYER Via1 line and its RECTs (Magic's own form, what the step writes when it adds no cut), and
# the RECTs alone. lefcheck must name each cut the test placed (and, for Magic's form, the missing
# cut layer beside the Metal2).
foreach {form re pattern} {
    "LAYER Via1 and its RECTs removed from the OBS (Magic's form)" {\n\s*LAYER Via1 ;(\s*\n\s*RECT [^\n]*)+} {the OBS lists Metal2 and not the Via1 cuts below it}
    "the Via1 RECTs removed from the OBS, the LAYER Via1 line kept" {(\n\s*LAYER Via1 ;)(\s*\n\s*RECT [^\n]*)+} {the GDS Via1 cut \S+ \S+ \S+ \S+ is not an OBS Via1 RECT}
} {
    fault "lefcheck fails on the Metal2 stand-in's LEF as written by the layout step with $form, naming each cut placed" [list apply {{tag re pattern} {
        lassign [m2::standin layout_m2standin_$tag] d lef
        set t [tl::read_file $lef]
        if {![regsub $re $t [expr {$tag eq "layer" ? "" : "\\1"}] t2]} { fail "the stand-in's LEF lists no Via1 RECT to remove" }
        tl::write_file $lef $t2
        lassign [m2::lefcheck $d] code out
        so::check_fail $pattern $code $out lefcheck
        lassign [so::verdict $out lefcheck] - text
        set named [m2::named_cuts $text]
        assert {$named eq [m2::expected_cuts]} "the failure names the cuts (grid steps) {$named}, the test placed {[m2::expected_cuts]}: $text"
    }} [expr {[string match LAYER* $form] ? "layer" : "rects"}] $re $pattern]
}
