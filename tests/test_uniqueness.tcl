# The uniqueness gate (flow/uniqueness.tcl, flow/xor.py): XOR of Activ, GatPoly and Metal1 against every
# kit cell. Copies of a kit cell are made in scratch folders for the test only, under a made-up name.
source [file join $::tl::root tests signoff_lib.tcl]
source [file join $::tl::root flow uniqueness.tcl]

set kitgds [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set kitcell sg13g2_mux2_1
set copy etchmux_kitcopy

gate "uniqueness: no kit cell equals a project cell (Activ, GatPoly, Metal1; as drawn and flipped in x)" {
    set b [so::build uniq_product gds]
    so::expect_pass uniqueness.tcl -build $b
}

fault "uniqueness: a copy of $kitcell under another name is caught as equal" {
    set b [tl::scratch uniq_copy]
    so::damage rename $kitgds [file join $b c.gds] $kitcell $copy
    so::put $b $copy gds [file join $b c.gds]
    so::expect_fail "1 equal kit cell\\(s\\) \\($kitcell\\)" uniqueness.tcl -build $b -cell $copy
}

fault "uniqueness: the copy flipped in x is caught as equal in the flipped orientation" {
    set b [tl::scratch uniq_flip]
    so::damage flipx $kitgds [file join $b c.gds] $kitcell $copy
    so::put $b $copy gds [file join $b c.gds]
    so::expect_fail "1 equal kit cell\\(s\\) \\($kitcell\\), closest $kitcell \\(flipx\\)" uniqueness.tcl -build $b -cell $copy
}

# One layer of three differs (Metal1, one edge moved by one grid step): not equal, and the closest kit
# cell is the one it was copied from, with a small non-zero XOR area.
fault "uniqueness: the copy with one Metal1 edge moved by one grid step is not equal; closest is $kitcell" {
    set b [tl::scratch uniq_m1]
    regexp {min_m1_gap (\S+)} [so::damage info $kitgds $kitcell] -> gap
    regexp {grid (\S+)} [so::damage info $kitgds $kitcell] -> grid
    so::damage m1gap $kitgds [file join $b c.gds] $kitcell $copy [expr {$gap - $grid}]
    so::put $b $copy gds [file join $b c.gds]
    set out [so::expect_pass uniqueness.tcl -build $b -cell $copy]
    if {![regexp "0 equal kit cell\\(s\\), closest $kitcell \\(r0\\) XOR area (\\S+) um2" $out -> area] || $area <= 0} {
        fail "expected the closest to be $kitcell (r0) with a non-zero area: $out"
    }
}

# The least XOR area is the one reported, whichever order the kit cells come in.
fault "uniqueness: the closest kit cell is the least XOR area in both orders" {
    set near "xor kit_near r0 0.5 0 0 0 1 1"
    set far "xor kit_far r0 2.0 1.0 0 0 0 1"
    foreach lines [list [list $near $far] [list $far $near]] {
        set t [uniqueness::tally "[join $lines \n]\nkitcells 2"]
        if {[lindex [dict get $t closest] 0] ne "kit_near"} { fail "closest [dict get $t closest] for order $lines" }
        if {[dict get $t equal] ne ""} { fail "a kit cell counted equal: [dict get $t equal]" }
    }
}

fault "uniqueness: xor output cut short (no kitcells line, or a cut line) fails" {
    if {![catch {uniqueness::tally "xor kit_a r0 0.5 0 0 0 1 1"}]} { fail "output without its kitcells line was accepted" }
    if {![catch {uniqueness::tally "xor kit_a r0 0.5 0\nkitcells 1"}]} { fail "a cut xor line was accepted" }
}

fault "uniqueness: a missing kit GDS fails" {
    set b [so::build uniq_nokitgds gds]
    so::expect_fail {missing file} uniqueness.tcl -build $b -kitgds [file join $b none.gds]
}

so::garbled_file uniq uniqueness.tcl gds {xor\.py exited .*cannot read}
so::garbled_env uniq uniqueness.tcl
