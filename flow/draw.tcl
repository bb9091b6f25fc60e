# Shared Magic drawing procedures for etchmux cells (sourced inside Magic by cells/<cell>/<cell>.tcl).
# Every coordinate is in microns. The row conventions are those of the kit's sg13g2_stdcell and come
# from the specification's `row` table (flow/spec.tcl): 3.78 um rows, 0.48 um sites, Metal1 rails
# 0.44 um wide centred on the cell edges, p+ and n+ taps inside every cell, NWell and pSD as the kit's
# cells draw them.
#
# Layers are Magic's names for the kit's layers: ndiff/pdiff (Activ), poly (GatPoly), ndc/pdc/pc
# (Cont on Activ/GatPoly, drawn as the 0.16 um cut), m1 (Metal1), via1 (Via1, 0.19 um cut), m2
# (Metal2), psd/psc and nsd/nsc (substrate and well taps), nwell (NWell). pSD is written through the
# cell property MASKHINTS_PSD so that it covers the PMOS half and the p+ tap edge to edge, as in the
# kit's cells (Magic alone draws it tight around the devices, which fires pSD rules beside kit cells).

source [file join [file dirname [info script]] spec.tcl]

namespace eval draw {
    variable cell ""
    variable width 0
    variable height 0
}

proc draw::row {key} { return [spec::value row $key] }

# Magic's commands fail when called from inside a namespace: run them at the global level.
proc draw::m {args} { uplevel #0 $args }

# Start a new cell SITES sites wide: its width is SITES times the row's site_width and its height the
# row's row_height, both from the specification; the count of sites is the cell's own choice.
proc draw::begin {name sites} {
    variable cell $name
    variable width
    variable height [row row_height]
    if {![string is integer -strict $sites] || $sites < 1} { error "draw: the site count '$sites' is not a positive whole number" }
    set width [expr {$sites * [row site_width]}]
    m drc off
    m snap internal
    m cellname rename (UNNAMED) $name
    m load $name
    m select top cell
    m erase
}

proc draw::box {x1 y1 x2 y2} {
    m box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    m paint $layer
}

# A square cut of the given size centred at (x, y): contacts 0.16, via1 0.19.
proc draw::cut {layer x y {size 0.16}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A column of diffusion contacts at x, bottom edges at each y in ys (each cut 0.16 um).
proc draw::diffcont {layer x ys} {
    foreach y $ys { rect $layer [expr {$x - 0.08}] $y [expr {$x + 0.08}] [expr {$y + 0.16}] }
}

# A device column: a GatPoly gate of the kit's length (row gate_length) centred at x from y1 to y2.
# Where it crosses ndiff or pdiff Magic forms the sg13_lv_nmos / sg13_lv_pmos device.
proc draw::gate {x y1 y2} {
    set h [expr {[row gate_length] / 2.0}]
    rect poly [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A diffusion node column: contacts at x (bottom edges nys in ndiff, pys in pdiff) joined by a Metal1
# strap from y1 to y2 (0.16 wide, the contact's width).
proc draw::strap {x nys pys y1 y2} {
    if {[llength $nys]} { diffcont ndc $x $nys }
    if {[llength $pys]} { diffcont pdc $x $pys }
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# A poly contact pad: GatPoly 0.30 x 0.30 with a 0.16 cut centred at (x, y), and Metal1 over the cut
# extended 0.05 at both ends vertically (Metal1 endcap), so the caller only adds wiring.
proc draw::polypad {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

# Via1 (drawn 0.20 in Magic, which writes the 0.19 cut) centred at (x, y) with Metal1 and Metal2 landings enclosing it 0.01/0.005 on the sides
# and 0.05 at the ends (vertical).
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    rect m2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    cut via1 $x $y 0.20
}

# Power rails, taps and wells of a standard row, as the kit's cells have them.
proc draw::rows {} {
    variable width; variable height
    set rw [expr {[row rail_width] / 2.0}]
    set th [expr {[row tap_height] / 2.0}]
    # Metal1 rails, full width, centred on y = 0 and y = height.
    rect m1 0 [expr {-$rw}] $width $rw
    rect m1 0 [expr {$height - $rw}] $width [expr {$height + $rw}]
    # p+ substrate tap under VSS, n+ well tap under VDD, one contact per site.
    rect psd 0 [expr {-$th}] $width $th
    rect nsd 0 [expr {$height - $th}] $width [expr {$height + $th}]
    set pitch [row tap_contact_pitch]
    for {set x 0.16} {$x + 0.16 <= $width + 1e-9} {set x [expr {$x + $pitch}]} {
        rect psc $x -0.08 [expr {$x + 0.16}] 0.08
        rect nsc $x [expr {$height - 0.08}] [expr {$x + 0.16}] [expr {$height + 0.08}]
    }
    # NWell over the PMOS half and the n+ tap.
    set nb [row nwell_bottom]
    rect nwell -0.24 $nb [expr {$width + 0.24}] [expr {$height + 0.39}]
}

# pSD edge to edge over the PMOS half and over the p+ tap, through Magic's mask hints.
proc draw::psd {} {
    variable width
    set o [row psd_overhang]
    set pmos_bottom [row psd_pmos_bottom]
    set pmos_top [row psd_pmos_top]
    set t [row psd_tap_half]
    set rects [list [list -$o $pmos_bottom [expr {$width + $o}] $pmos_top] \
                   [list -$o -$t [expr {$width + $o}] $t]]
    set vals {}
    foreach r $rects {
        foreach v $r { lappend vals $v }
    }
    m property MASKHINTS_PSD [join $vals " "]
}

# A Metal1 pin: the label sits on a Metal1 box that the caller has drawn; index sets the port order.
# Power and ground pins get SHAPE ABUTMENT in the LEF (port shape abutment), as the kit's cells
# have it on VDD and VSS: their rails abut from cell to cell.
proc draw::pin {name index class use x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    m label $name c m1
    m select area label
    m port make $index
    m port class $class
    m port use $use
    if {$use in {power ground}} { m port shape abutment }
    m select clear
}

# The supply pins on the rails that draw::rows draws: USE power on the VDD rail at the top (y =
# height), USE ground on the VSS rail at the bottom (y = 0), each the rail's full width.
proc draw::rail_pin {name index use} {
    variable width; variable height
    set rw [expr {[row rail_width] / 2.0}]
    switch -- $use {
        power  { set y $height }
        ground { set y 0 }
        default { error "draw::rail_pin: use '$use' is neither power nor ground" }
    }
    pin $name $index inout $use 0 [expr {$y - $rw}] $width [expr {$y + $rw}]
}

# Close the cell: abutment box, Magic DRC count, then .mag, GDS and Magic's LEF (C.magic.lef) into outdir.
proc draw::finish {outdir} {
    variable cell; variable width; variable height
    m property FIXED_BBOX "0 0 $width $height"
    # LEF header as the kit's macros have it.
    m property LEFclass CORE
    m property LEFsite CoreSite
    m property LEFsymmetry "X Y"
    m select top cell
    m drc on
    m drc check
    m drc catchup
    set count [m drc list count total]
    set why [m drc listall why]
    file mkdir $outdir
    set fh [open [file join $outdir $cell.magdrc] w]
    puts $fh "count $count"
    foreach {rule boxes} $why {
        puts $fh "$rule: [llength $boxes]"
        foreach bx [lrange $boxes 0 9] {
            set um {}
            foreach v $bx { lappend um [format %.3f $v] }
            puts $fh "    $um"
        }
    }
    close $fh
    cd $outdir
    m save $cell
    m gds write $cell.gds
    # Magic's own LEF; flow/layout.tcl writes C.lef from it in the form of the kit's LEF.
    m lef write $cell.magic.lef -nomaster
    puts "DRAW: $cell width $width height $height magic_drc $count"
}
