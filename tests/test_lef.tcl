# The lefcheck gate (flow/lefcheck.tcl): the regenerated LEF against the cell's GDS.
# Damaged LEF copies are edited here as text; each must fail for its own reason, naming only the
# damaged pin where one pin is damaged.
source [file join $::tl::root tests signoff_lib.tcl]

lassign [so::inputs] in1 in2
set site_width [spec::value row site_width]

# The lines of a LEF with the first RECT of PIN NAME moved by DX um in x.
proc move_first_rect {lines name dx} {
    set in 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp "^\\s*PIN $name\\s*\$" $l]} { set in 1; continue }
        if {$in && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> pre x1 y1 x2 y2]} {
            set new [format "%s%.3f %s %.3f %s ;" $pre [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
            return [lreplace $lines $i $i $new]
        }
    }
    error "no RECT in PIN $name"
}

# The PIN names a lefcheck failure speaks of.
proc pins_named {text} {
    return [lsort -unique [lmap {- p} [regexp -all -inline {PIN (\S+)} $text] { set p }]]
}

gate "lefcheck: every LEF pin lies on its labelled pin shape, SIZE equals the prBoundary, CORE site and symmetry" {
    set b [so::build lef_product {gds lef}]
    so::expect_pass lefcheck.tcl -build $b
}

fault "damage.lef_pin: lefcheck: the first rectangle of PIN $in1 moved one grid step (0.005 um) off its shape fails, naming only $in1" {
    set b [so::build lef_moved {gds lef}]
    set f [file join $b cells $so::cell $so::cell.lef]
    tl::write_file $f [join [move_first_rect [split [tl::read_file $f] \n] $in1 0.005] \n]
    set out [so::expect_fail "PIN $in1 RECT .* is not inside" lefcheck.tcl -build $b]
    lassign [so::verdict $out] - text
    if {[pins_named $text] ne [list $in1]} { fail "the failure names pins [pins_named $text], expected only $in1: $text" }
}

fault "lefcheck: PIN $in2 missing from the LEF fails" {
    set b [so::build lef_nopin {gds lef}]
    set f [file join $b cells $so::cell $so::cell.lef]
    set t [tl::read_file $f]
    if {![regsub "\n\\s*PIN $in2\\s*\n.*?\n\\s*END $in2\\s*\n" $t "\n" t]} { fail "no PIN $in2 block" }
    tl::write_file $f $t
    so::expect_fail "GDS pin label $in2 has no LEF PIN" lefcheck.tcl -build $b
}

fault "lefcheck: SIZE one site wider than the prBoundary fails" {
    set b [so::build lef_size {gds lef}]
    set f [file join $b cells $so::cell $so::cell.lef]
    set t [tl::read_file $f]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t all w h]} { fail "no SIZE in the LEF" }
    set t [string map [list $all "SIZE [format %.3f [expr {$w + $site_width}]] BY $h ;"] $t]
    tl::write_file $f $t
    so::expect_fail {SIZE .* differs from the prBoundary} lefcheck.tcl -build $b
}

so::garbled_file lef_lef lefcheck.tcl lef {no END|without ';'|has no MACRO|unexpected END}
so::garbled_file lef_gds lefcheck.tcl gds {lefcheck\.py exited .*cannot read}
so::garbled_env lef lefcheck.tcl
