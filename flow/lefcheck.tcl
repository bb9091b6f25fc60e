# Gate "lefcheck": the cell's regenerated LEF (build/cells/C/C.lef) against its GDS (C.gds):
#   - each LEF pin rectangle is on Metal1 and lies inside the Metal1 (8/0 and 8/2) connected to the pin
#     shape (8/2) labelled with that pin's name, and the labelled pin shapes are covered by the pin's
#     rectangles (so a rectangle moved off its shape fails even when it lands on other metal);
#   - every GDS pin label (8/25) has a LEF pin, and every LEF pin has a label on a pin shape;
#   - SIZE equals the prBoundary (189/4), which starts at the origin like ORIGIN;
#   - CLASS CORE, SITE CoreSite, SYMMETRY X Y (how the kit's cells sit in its rows), and SIZE a whole
#     number of sites as the kit's stdcell LEF defines CoreSite.
# The LEF is parsed here (signoff::lef_macro); the geometry is measured by flow/lefcheck.py.
# Comparing the committed LEF with the regenerated one is the views gate's work, not this one's.
#   tclsh flow/lefcheck.tcl ?-cell "C ..."? ?-build DIR?
source [file join [file dirname [info script]] signoff.tcl]
namespace eval lefcheck {
    # The kit's row site and the orientations its cells allow.
    variable site CoreSite
    variable symmetry {X Y}
    variable class CORE
    # Coordinates are compared to a tenth of the kit's 5 nm grid.
    variable eps 0.0005
}

# SIZE {W H} of SITE NAME in the kit's stdcell LEF.
proc lefcheck::kit_site {name} {
    set text [signoff::slurp [signoff::kit_file libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]]
    set text [regsub -all {[ \t]+} $text " "]
    set a [string first "\nSITE $name" $text]
    set b [string first "\nEND $name" $text $a]
    if {$a < 0 || $b < 0 || ![regexp {SIZE (\S+) BY (\S+) ?;} [string range $text $a $b] -> w h]} {
        gate::fail lefcheck "the kit's stdcell LEF has no SITE $name with a SIZE"
    }
    return [list $w $h]
}

proc lefcheck::check {o cell reports kitsite} {
    variable site; variable symmetry; variable class; variable eps
    set bad {}
    set lefpath [signoff::product $o $cell lef]
    set gds [signoff::product $o $cell gds]
    if {[catch {signoff::lef_macro $lefpath $cell} lef]} { return [list $lef] }
    if {[dict get $lef class] ne $class} { lappend bad "CLASS is '[dict get $lef class]', not $class" }
    if {[dict get $lef site] ne $site} { lappend bad "SITE is '[dict get $lef site]', not $site" }
    lassign [dict get $lef size] w h
    lassign $kitsite sw sh
    if {$w ne "" && (abs($h - $sh) > $eps || abs($w / $sw - round($w / $sw)) > $eps / $sw)} {
        lappend bad "SIZE $w BY $h is not a whole number of the kit's $site sites ($sw BY $sh)"
    }
    if {[dict get $lef symmetry] ne $symmetry} { lappend bad "SYMMETRY is '[dict get $lef symmetry]', not $symmetry" }
    set rects [file join $reports $cell.rects]
    set fh [open $rects w]
    foreach p [dict get $lef pins] {
        set pin [dict get $lef pin,$p]
        if {![llength [dict get $pin rects]]} { lappend bad "PIN $p has no RECT" }
        if {[dict get $pin polygons]} { lappend bad "PIN $p has POLYGON shapes, which this check does not read" }
        foreach r [dict get $pin rects] { puts $fh "$p $r" }
    }
    close $fh
    set facts [signoff::pyrun lefcheck.py $gds $cell $rects]
    set fh [open [file join $reports $cell.facts] w]; puts $fh $facts; close $fh
    set labels {}
    set seen_boundary 0
    foreach line [split $facts \n] {
        set w [split [string trim $line]]
        switch -- [lindex $w 0] {
            boundary {
                set seen_boundary 1
                if {[lindex $w 1] eq "none"} { lappend bad "the GDS has no prBoundary (189/4)"; continue }
                lassign [lrange $w 1 4] x1 y1 x2 y2
                if {abs($x1) > $eps || abs($y1) > $eps} { lappend bad "prBoundary starts at $x1 $y1, not at the origin" }
                set size [dict get $lef size]
                if {[llength $size] != 2} {
                    lappend bad "no SIZE"
                } elseif {abs([lindex $size 0] - ($x2 - $x1)) > $eps || abs([lindex $size 1] - ($y2 - $y1)) > $eps} {
                    lappend bad "SIZE [join $size { BY }] differs from the prBoundary [expr {$x2 - $x1}] x [expr {$y2 - $y1}]"
                }
                set origin [dict get $lef origin]
                if {[llength $origin] == 2 && (abs([lindex $origin 0]) > $eps || abs([lindex $origin 1]) > $eps)} {
                    lappend bad "ORIGIN $origin is not 0 0"
                }
            }
            label {
                lassign [lrange $w 1 4] name x y onpin
                if {!$onpin} { lappend bad "GDS label $name at $x $y is not on a Metal1 pin shape (8/2)" }
                lappend labels $name
            }
            rect {
                lassign [lrange $w 1 7] name layer x1 y1 x2 y2 onnet
                if {$layer ne "Metal1"} {
                    lappend bad "PIN $name has a rectangle on $layer, not Metal1"
                } elseif {!$onnet} {
                    lappend bad "PIN $name RECT $x1 $y1 $x2 $y2 is not inside the Metal1 of the pin shape labelled $name"
                }
            }
            cover {
                lassign [lrange $w 1 2] name left
                if {$left > 0} { lappend bad "PIN $name leaves $left um2 of its labelled pin shape (8/2) uncovered" }
            }
            "" {}
            default { lappend bad "unparsed line from lefcheck.py: $line" }
        }
    }
    if {!$seen_boundary} { lappend bad "lefcheck.py printed no boundary line" }
    foreach name [lsort -unique $labels] {
        if {$name ni [dict get $lef pins]} { lappend bad "GDS pin label $name has no LEF PIN" }
    }
    foreach p [dict get $lef pins] {
        if {$p ni $labels} { lappend bad "LEF PIN $p has no label in the GDS" }
    }
    return $bad
}

proc lefcheck::main {argv} {
    set o [gate::opts $argv]
    set cells [signoff::cells $o]
    signoff::python
    set reports [gate::reports lefcheck]
    set kitsite [kit_site $lefcheck::site]
    set bad {}
    foreach cell $cells {
        foreach b [check $o $cell $reports $kitsite] { lappend bad "$cell: $b" }
    }
    set fh [open [file join $reports summary.txt] w]
    puts $fh [expr {[llength $bad] ? [join $bad \n] : "[join $cells { }]: LEF matches the GDS"}]
    close $fh
    if {[llength $bad]} { gate::fail lefcheck [join $bad "; "] }
    gate::pass lefcheck "[llength $cells] cell(s): pins on their shapes, SIZE = prBoundary, CLASS $lefcheck::class, SITE $lefcheck::site, SYMMETRY $lefcheck::symmetry"
}

if {[info script] eq $::argv0} { lefcheck::main $argv }
