# The uniqueness gate (flow/uniqueness.tcl, flow/xor.py): XOR of Activ, GatPoly and Metal1 against every
# kit cell. Copies of a kit cell are made in scratch folders for the test only, put in the project
# cell's place (under its name) in a scratch build: the gate judges only cells its specification names.
source [file join $::tl::root tests signoff_lib.tcl]
source [file join $::tl::root flow uniqueness.tcl]

set kitgds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set kitcell sg13g2_mux2_1

gate "uniqueness: no kit cell equals a project cell (Activ, GatPoly, Metal1; as drawn and flipped in x)" {
    set b [so::build uniq_product gds]
    set out [so::expect_pass uniqueness.tcl -build $b]
    # Every cell of the kit's LEF was compared, in both orientations.
    set macros [regexp -all -line {^MACRO\s+\S+\s*$} [tl::read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]]
    foreach c $so::cells {
        set rep [tl::read_file [file join $b reports uniqueness $c.txt]]
        set rows [regexp -all -line {^sg13g2_\S+\s+(r0|flipx)\s} $rep]
        assert {$macros > 0 && $rows == 2 * $macros} "$c: $rows rows in the report, the kit's LEF has $macros cells"
    }
}

fault "uniqueness: a copy of $kitcell in the project cell's place is caught as equal" {
    set b [tl::scratch uniq_copy]
    so::damage rename $kitgds [file join $b c.gds] $kitcell $so::cell
    so::put $b $so::cell gds [file join $b c.gds]
    so::expect_fail "1 equal kit cell\\(s\\) \\($kitcell\\)" uniqueness.tcl -build $b -cell $so::cell
}

fault "uniqueness: the copy flipped in x is caught as equal in the flipped orientation" {
    set b [tl::scratch uniq_flip]
    so::damage flipx $kitgds [file join $b c.gds] $kitcell $so::cell
    so::put $b $so::cell gds [file join $b c.gds]
    so::expect_fail "1 equal kit cell\\(s\\) \\($kitcell\\), closest $kitcell \\(flipx\\)" uniqueness.tcl -build $b -cell $so::cell
}

# One layer of three differs (Metal1, one edge moved by one grid step): not equal, and the closest kit
# cell is the one it was copied from, with a small non-zero XOR area.
fault "uniqueness: the copy with one Metal1 edge moved by one grid step is not equal; closest is $kitcell" {
    set b [tl::scratch uniq_m1]
    regexp {min_m1_gap (\S+)} [so::damage info $kitgds $kitcell] -> gap
    regexp {grid (\S+)} [so::damage info $kitgds $kitcell] -> grid
    so::damage m1gap $kitgds [file join $b c.gds] $kitcell $so::cell [expr {$gap - $grid}]
    so::put $b $so::cell gds [file join $b c.gds]
    set out [so::expect_pass uniqueness.tcl -build $b -cell $so::cell]
    if {![regexp "0 equal kit cell\\(s\\), closest $kitcell \\(r0\\) XOR area (\\S+) um2" $out -> area] || $area <= 0} {
        fail "expected the closest to be $kitcell (r0) with a non-zero area: $out"
    }
}

# A kit whose LEF names a cell its GDS lacks: the gate compared fewer kit cells than the kit names.
# The kit folder is made of links to the real kit's files, with a LEF of its own (so::kit_case).
fault "uniqueness: a kit LEF naming one cell more than the GDS holds fails, naming that cell" {
    set k [so::kit_case uniq_kit_extra libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef {
        string cat $t "\nMACRO sg13g2_nokit_1\n  CLASS CORE ;\nEND sg13g2_nokit_1\n"
    }]
    set b [so::build uniq_kit_extra_build gds]
    lassign [so::with_env [list PDK_ROOT $k] uniqueness.tcl -build $b] code out
    so::check_fail {1 of the kit LEF's \d+ cells not compared: sg13g2_nokit_1$} $code $out
}

# The least XOR area is the one reported, whichever order the kit cells come in.
fault "uniqueness: the closest kit cell is the least XOR area in both orders" {
    set near [list "xor kit_near r0 0.5 0 0 0 1 1" "xor kit_near flipx 0.7 0 0 0 1 1"]
    set far [list "xor kit_far r0 2.0 1.0 0 0 0 1" "xor kit_far flipx 3.0 1.0 0 0 0 1"]
    foreach lines [list [concat $near $far] [concat $far $near]] {
        set t [uniqueness::tally "[join $lines \n]\nkitcells 2"]
        if {[dict get $t closest] ne {kit_near r0 0.5}} { fail "closest [dict get $t closest] for order $lines" }
        if {[dict get $t equal] ne ""} { fail "a kit cell counted equal: [dict get $t equal]" }
    }
}

fault "uniqueness: xor output cut short (no kitcells line, a cut line, an orientation missing) fails" {
    set both "xor kit_a r0 0.5 0 0 0 1 1\nxor kit_a flipx 0.5 0 0 0 1 1"
    if {[catch {uniqueness::tally "$both\nkitcells 1"} msg]} { fail "the whole output was refused: $msg" }
    if {![catch {uniqueness::tally $both} msg]} { fail "output without its kitcells line was accepted" }
    assert {[string match "*output incomplete*" $msg]} "refused for another reason: $msg"
    if {![catch {uniqueness::tally "xor kit_a r0 0.5 0\nkitcells 1"} msg]} { fail "a cut xor line was accepted" }
    assert {[string match "*unparsed xor.py line*" $msg]} "refused for another reason: $msg"
    if {![catch {uniqueness::tally "xor kit_a r0 0.5 0 0 0 1 1\nkitcells 1"} msg]} { fail "a kit cell compared in r0 only was accepted" }
    assert {[string match "*kit cell kit_a compared in orientations {r0}*" $msg]} "refused for another reason: $msg"
}

fault "uniqueness: a missing kit GDS fails" {
    set b [so::build uniq_nokitgds gds]
    so::expect_fail {missing file} uniqueness.tcl -build $b -kitgds [file join $b none.gds]
}

so::garbled_file uniq uniqueness.tcl gds {xor\.py exited .*cannot read}
so::garbled_env uniq uniqueness.tcl
