# Step "layout": runs each cell's Magic Tcl script (cells/C/C.tcl) headless to draw the cell from
# scratch, and writes build/cells/C/C.{mag,gds,lef} and C.magdrc (Magic's own DRC count, a report;
# the sign-off DRC is flow/drc.tcl).
#
# The LEF: Magic writes C.magic.lef (`lef write -nomaster`); this step writes C.lef from it in the form
# of the kit's stdcell LEF, adding what Magic's LEF writer cannot write:
#   - no NOWIREEXTENSIONATPIN in the header (obsolete; ORFS warns about it, ODB-0220);
#   - FOREIGN C 0 0 (Magic writes no origin point; the GDS cell's origin is the macro's, ORIGIN 0 0);
#   - ANTENNAMODEL OXIDE1 before a pin's ANTENNAGATEAREA, and the pin's layer on each antenna
#     statement (ANTENNAGATEAREA 0.2236 LAYER Metal1 ;);
#   - in the OBS, the cuts between the routing layers it lists (Via1 beside Metal2), read from the GDS
#     that Magic wrote on the layer the kit's layer map (libs.tech/klayout/tech/sg13g2.map) gives for
#     the cut; the layers' order comes from the kit's tech LEF (signoff::kit_layers, kit_cuts_below,
#     kit_gds_layer). The GDS is read by flow/layout_gds.py (KLayout).
# SHAPE ABUTMENT on VDD and VSS comes from Magic itself (port shape abutment, flow/draw.tcl).
# flow/lefcheck.tcl compares each of these with the kit's LEF.
#
# The gate checks what the row needs: the prBoundary starts at the origin, is cell_height tall and a
# whole number of cell_width_multiple wide (both limits of the specification), read from the GDS that
# Magic wrote and compared in whole database units of that GDS; and every cell of the pins table
# (or each -cell named) was drawn.
# Usage: tclsh flow/layout.tcl ?-cell C? ?-root DIR? ?-build DIR? ?-scratch DIR?
source [file join [file dirname [info script]] signoff.tcl]
namespace eval layout {}

# A count of 10^-DIGITS as decimal text with DIGITS decimals.
proc layout::decimal {n digits} {
    set sign [expr {$n < 0 ? "-" : ""}]
    set n [expr {abs($n)}]
    set s [format %0*d [expr {$digits + 1}] $n]
    return "$sign[string range $s 0 end-$digits].[string range $s end-[expr {$digits - 1}] end]"
}

# A number's text without trailing zeros after the point (0.223600 -> 0.2236), as the kit writes it.
proc layout::trim_number {v} {
    if {[string first . $v] < 0} { return $v }
    return [string trimright [string trimright $v 0] .]
}

# The cut layers that join the routing layers LAYERS: for each routing layer but the lowest of the
# kit's, the cut layer right below it in the tech LEF (signoff::kit_cuts_below).
proc layout::cuts_below {layers} {
    set order [lmap l [signoff::kit_layers] { lindex $l 0 }]
    set below [signoff::kit_cuts_below]
    set cuts {}
    foreach r $layers {
        if {$r ni $order} { error "layer $r is not a layer of the kit's tech LEF" }
        if {[dict exists $below $r]} { lappend cuts [dict get $below $r] }
    }
    return [lsort -unique $cuts]
}

# Magic's LEF MAGIC of CELL rewritten in the kit's form (see the head of this file). CUTS: a dict
# cut layer -> list of {x1 y1 x2 y2} (decimal text, um) for the OBS. Every line Magic writes inside a
# pin or the OBS is recognised here; another one is an error.
proc layout::kit_form {magic cell cuts} {
    set lines [split $magic \n]
    set out {}
    set n [llength $lines]
    set origin_zero 0
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*NOWIREEXTENSIONATPIN\M} $line]} continue
        if {[regexp {^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $line -> x y]} {
            if {[signoff::units $x 6] != 0 || [signoff::units $y 6] != 0} { error "MACRO $cell has ORIGIN $x $y, not 0 0: FOREIGN would not be 0 0" }
            set origin_zero 1
        }
        if {[regexp {^(\s*)FOREIGN\s+(\S+)\s*;\s*$} $line -> ind name]} {
            if {$name ne $cell} { error "Magic's LEF has FOREIGN $name in MACRO $cell" }
            lappend out "${ind}FOREIGN $cell 0 0 ;"
            continue
        }
        if {[regexp {^(\s*)PIN\s+(\S+)\s*$} $line -> ind pin]} {
            set block {}
            for {incr i} {$i < $n && ![regexp "^\\s*END\\s+$pin\\s*\$" [lindex $lines $i]]} {incr i} { lappend block [lindex $lines $i] }
            if {$i >= $n} { error "Magic's LEF: PIN $pin has no END $pin" }
            lappend out $line {*}[pin_form $pin $block] [lindex $lines $i]
            continue
        }
        if {[regexp {^(\s*)OBS\s*$} $line -> ind]} {
            set block {}
            for {incr i} {$i < $n && ![regexp {^\s*END\s*$} [lindex $lines $i]]} {incr i} { lappend block [lindex $lines $i] }
            if {$i >= $n} { error "Magic's LEF: OBS has no END" }
            lappend out $line {*}[obs_form $block $cuts] [lindex $lines $i]
            set cuts {}
            continue
        }
        lappend out $line
    }
    if {!$origin_zero} { error "Magic's LEF has no ORIGIN in MACRO $cell" }
    if {[dict size $cuts]} { error "cuts [dict keys $cuts] to list, and Magic's LEF has no OBS" }
    return [join $out \n]
}

proc layout::pin_form {pin block} {
    set head {}; set antenna {}; set port {}; set layers {}
    set in_port 0
    foreach line $block {
        if {[regexp {^\s*PORT\s*$} $line]} { set in_port 1 }
        if {$in_port} {
            lappend port $line
            if {[regexp {^\s*LAYER\s+(\S+)\s*;} $line -> l] && $l ni $layers} { lappend layers $l }
            if {[regexp {^\s*END\s*$} $line]} { set in_port 0 }
            continue
        }
        if {[regexp {^(\s*)(ANTENNA\w+)\s+(\S+)\s*;\s*$} $line -> ind what v]} {
            if {$what ni {ANTENNAGATEAREA ANTENNADIFFAREA}} { error "PIN $pin: Magic wrote $what, which this step does not rewrite" }
            lappend antenna [list $ind $what $v]
            continue
        }
        if {[regexp {^\s*ANTENNA} $line]} { error "PIN $pin: unexpected antenna line '$line'" }
        if {![regexp {^\s*(DIRECTION|USE|SHAPE)\s+\S+\s*;\s*$} $line] && [string trim $line] ne ""} {
            error "PIN $pin: unexpected line '$line'"
        }
        lappend head $line
    }
    if {![llength $layers]} { error "PIN $pin has no PORT LAYER" }
    set ant {}
    set model 0
    foreach a $antenna {
        lassign $a ind what v
        if {$what eq "ANTENNAGATEAREA"} {
            if {!$model} { lappend ant "${ind}ANTENNAMODEL OXIDE1 ;"; set model 1 }
            set ind "$ind  "
        }
        foreach l $layers { lappend ant "$ind$what [trim_number $v] LAYER $l ;" }
    }
    return [concat $head $ant $port]
}

# The OBS lines with the cut layers of CUTS added, every layer in the tech LEF's order.
proc layout::obs_form {block cuts} {
    set by {}; set layer ""; set lind "      "; set rind "        "
    foreach line $block {
        if {[regexp {^(\s*)LAYER\s+(\S+)\s*;\s*$} $line -> lind layer]} { dict set by $layer {}; continue }
        if {[regexp {^(\s*)RECT\s} $line -> rind]} {
            if {$layer eq ""} { error "OBS: RECT before any LAYER" }
            dict lappend by $layer $line
            continue
        }
        if {[string trim $line] ne ""} { error "OBS: unexpected line '$line'" }
    }
    dict for {cut rects} $cuts {
        if {[dict exists $by $cut]} { error "Magic's OBS already lists $cut" }
        dict set by $cut [lmap r $rects { string cat $rind "RECT [join $r { }] ;" }]
    }
    set order [lmap l [signoff::kit_layers] { lindex $l 0 }]
    set out {}
    foreach l [lsort -command [list apply {{order a b} {
        expr {[lsearch -exact $order $a] - [lsearch -exact $order $b]}
    }} $order] [dict keys $by]] {
        if {[lsearch -exact $order $l] < 0} { error "OBS layer $l is not a layer of the kit's tech LEF" }
        lappend out "${lind}LAYER $l ;" {*}[dict get $by $l]
    }
    return $out
}

# The routing layers Magic's LEF uses: {pins OBS} lists of layer names.
proc layout::lef_layers {magic} {
    set pins {}; set obs {}; set where ""
    foreach line [split $magic \n] {
        if {[regexp {^\s*PIN\s} $line]} { set where pins }
        if {[regexp {^\s*OBS\s*$} $line]} { set where obs }
        if {$where ne "" && [regexp {^\s*LAYER\s+(\S+)\s*;} $line -> l]} {
            if {$l ni [set $where]} { lappend $where $l }
        }
    }
    return [list $pins $obs]
}

# Reads the GDS through flow/layout_gds.py: the database unit, the prBoundary (189/4) box and every
# shape on each GDS layer of LAYERS ({NAME LAYER DATATYPE} ...), in database units. Returns a dict: dbu,
# box {x1 y1 x2 y2} or "", shapes NAME -> list of boxes.
proc layout::read_gds {gds cell layers} {
    set args {}
    foreach l $layers { lappend args {*}$l }
    set text [signoff::pyrun layout_gds.py $gds $cell {*}$args]
    set dbu ""; set box ""; set shapes {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            DBU { set dbu [lindex $w 1] }
            BOX { set box [lrange $w 1 4] }
            NOBOX {}
            SHAPE { dict lappend shapes [lindex $w 1] [lrange $w 2 5] }
            NONBOX { error "$gds: a [lindex $w 1] shape is not a rectangle, which a LEF RECT cannot carry" }
            default { error "reading $gds: unparsed line '$line'" }
        }
    }
    if {$dbu eq ""} { error "reading $gds: no database unit" }
    return [dict create dbu $dbu box $box shapes $shapes]
}

proc layout::main {argv} {
    set o [gate::opts $argv]
    set root [dict get $o root]
    set cells [gate::cells $o]

    set magic [gate::require_tool layout magic]
    signoff::python
    signoff::kit
    set rc [signoff::kit_file libs.tech/magic/ihp-sg13g2.magicrc]

    foreach name {cell_height cell_width_multiple} {
        if {[catch {spec::limit $name} v]} { gate::fail layout "the specification's limits: $v" }
        set limit($name) $v
    }
    set details {}
    foreach cell $cells {
        set script [gate::require_file layout [file join $root cells $cell $cell.tcl]]
        set out [file join [dict get $o build] cells $cell]
        file mkdir $out
        foreach ext {gds lef magic.lef mag magdrc} { file delete -force [file join $out $cell.$ext] }
        set run [file join $out run_magic.tcl]
        set fh [open $run w]
        puts $fh "set ::flowdir [list [file join $root flow]]"
        puts $fh "set ::outdir [list $out]"
        puts $fh "if {\[catch {source [list $script]} err\]} { puts \"DRAW-ERROR: \$err\"; puts \$::errorInfo; quit -noprompt }"
        puts $fh "quit -noprompt"
        close $fh
        puts "layout: $cell: drawing with Magic ($script)"
        flush stdout
        lassign [gate::run $magic -dnull -noconsole -rcfile $rc $run] code log
        set fh [open [file join $out magic.log] w]; puts $fh $log; close $fh
        if {[regexp {DRAW-ERROR: ([^\n]*)} $log -> err]} { gate::fail layout "$cell: the layout script failed: $err" }
        foreach ext {gds magic.lef mag} { gate::require_file layout [file join $out $cell.$ext] }

        # The cut layers the LEF's OBS needs, then the GDS.
        set fh [open [file join $out $cell.magic.lef]]; set magic_lef [read $fh]; close $fh
        if {[catch {
            lassign [lef_layers $magic_lef] pin_layers obs_layers
            if {[llength [cuts_below $pin_layers]]} {
                error "pins on [join $pin_layers { }]: a pin above the lowest routing layer needs its cuts in the PORT, which this step does not write"
            }
            set cut_layers [lmap c [cuts_below $obs_layers] { list $c {*}[signoff::kit_gds_layer $c] }]
            set g [read_gds [file join $out $cell.gds] $cell $cut_layers]
        } err]} { gate::fail layout "$cell: $err" }
        set dbu [dict get $g dbu]
        if {![regexp {^0\.(0*)1$} $dbu -> zeros]} { gate::fail layout "$cell: the GDS database unit $dbu um is not a power of ten" }
        set digits [expr {[string length $zeros] + 1}]

        # LEF in the kit's form, the cuts in um.
        set cuts {}
        foreach c $cut_layers {
            set name [lindex $c 0]
            if {![dict exists $g shapes $name]} { gate::fail layout "$cell: the OBS needs $name cuts and the GDS has no $name shape" }
            dict set cuts $name [lmap b [dict get $g shapes $name] { lmap v $b { decimal $v $digits } }]
        }
        if {[catch {kit_form $magic_lef $cell $cuts} lef]} { gate::fail layout "$cell: writing the LEF: $lef" }
        set fh [open [file join $out $cell.lef] w]; puts -nonewline $fh $lef; close $fh

        # The prBoundary against the limits, in whole database units.
        set box [dict get $g box]
        if {$box eq ""} { gate::fail layout "$cell: no prBoundary (189/4) in the GDS" }
        lassign $box x1 y1 x2 y2
        if {[catch {
            set height [signoff::units $limit(cell_height) $digits]
            set multiple [signoff::units $limit(cell_width_multiple) $digits]
        } err]} { gate::fail layout "the limits cell_height / cell_width_multiple are not in whole GDS database units ($dbu um): $err" }
        if {$multiple <= 0} { gate::fail layout "the limit cell_width_multiple is $limit(cell_width_multiple), not positive" }
        set w [decimal [expr {$x2 - $x1}] $digits]; set h [decimal [expr {$y2 - $y1}] $digits]
        if {$x1 != 0 || $y1 != 0} { gate::fail layout "$cell: prBoundary does not start at 0,0 ([decimal $x1 $digits] [decimal $y1 $digits])" }
        if {$y2 - $y1 != $height} { gate::fail layout "$cell: height $h um, the specification's cell_height is $limit(cell_height)" }
        if {($x2 - $x1) % $multiple != 0} { gate::fail layout "$cell: width $w um is not a multiple of cell_width_multiple $limit(cell_width_multiple)" }
        set mdrc [expr {[regexp {magic_drc (\d+)} $log -> m] ? $m : "?"}]
        lappend details "$cell ${w}x${h} um, Magic DRC count $mdrc"
    }
    gate::pass layout [join $details "; "]
}

if {[info script] eq $::argv0} { layout::main $argv }
