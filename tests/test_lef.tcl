# The lefcheck gate (flow/lefcheck.tcl): the regenerated LEF against the cell's GDS and against the
# forms of the kit's stdcell LEF.
# Damaged LEF copies are edited here as text; each must fail for its own reason, naming only the
# damaged pin where one pin is damaged. Damaged copies of the kit's LEF (a folder standing in for the
# kit, PDK_ROOT pointing to it) show that the forms are read from the kit's file, not from the check.
# Grid steps come from the kit's tech LEF (MANUFACTURINGGRID), read here by the test's own code.
# A case about the first cell's LEF alone runs the check on that cell (-cell; its verdict goes under the
# scratch build); the product's case, damage.lef_pin on every cell, the cases that name only the damaged
# pin and the damaged kit copies run it on every cell of the pins table (the first cell's coordinates all
# sit on twice the kit's grid, so only the other cells show a kit grid doubled).
source [file join $::tl::root tests signoff_lib.tcl]

lassign [so::inputs] in1 in2
set site_width [spec::value row site_width]

# X plus N grid steps, written with the grid's decimals.
proc grid_add {x n} {
    lassign [so::kit_grid] g digits
    return [format %.${digits}f [expr {$x + $n * $g}]]
}

# The lines of a LEF with the first RECT of PIN NAME moved by DX um in x.
proc move_first_rect {lines name dx} {
    set in 0
    lassign [so::kit_grid] - digits
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp "^\\s*PIN $name\\s*\$" $l]} { set in 1; continue }
        if {$in && [regexp {^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $l -> pre x1 y1 x2 y2]} {
            set new [format "%s%.${digits}f %s %.${digits}f %s ;" $pre [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
            return [lreplace $lines $i $i $new]
        }
    }
    error "no RECT in PIN $name"
}

# The PIN names a lefcheck failure speaks of.
proc pins_named {text} {
    return [lsort -unique [lmap {- p} [regexp -all -inline {PIN ([^\s:]+)} $text] { set p }]]
}

# The block "PIN NAME ... END NAME" of a LEF text: {start end} indices (end: after "END NAME").
proc pin_span {t name} {
    if {![regexp -indices "\n\\s*PIN $name\\s*\n.*?\n\\s*END $name\\s*\n" $t span]} { error "no PIN $name block" }
    return $span
}
# The LEF text with EDIT (a command prefix taking the block's text) applied to the block of PIN NAME;
# an error when the edit changes nothing.
proc edit_pin {t name edit} {
    lassign [pin_span $t $name] a b
    set block [string range $t $a $b]
    set new [{*}$edit $block]
    if {$new eq $block} { error "the edit of PIN $name changed nothing" }
    return [string replace $t $a $b $new]
}
# The OBS block of a LEF text: {start end}.
proc obs_span {t} {
    if {![regexp -indices {\n\s*OBS\s*\n.*?\n\s*END\s*\n} $t span]} { error "no OBS block" }
    return $span
}

# A scratch build holding the product's GDS and LEF, the LEF edited by EDIT (a lambda body on the text
# t, returning the new text); an error when the edit changes nothing.
proc lef_case {name edit} {
    set b [so::build $name {gds lef}]
    set f [file join $b cells $so::cell $so::cell.lef]
    set t [tl::read_file $f]
    set t2 [apply [list t $edit] $t]
    if {$t2 eq $t} { error "lef_case $name: the edit changed nothing" }
    tl::write_file $f $t2
    return $b
}

# lefcheck on a kit stand-in (so::kit_case) whose LEF FILE (stdcell or tech) is edited by EDIT: must
# fail with a verdict matching PATTERN.
proc kit_fail {name file edit pattern} {
    set kit [so::kit_case $name libs.ref/sg13g2_stdcell/lef/sg13g2_$file.lef $edit]
    set b [so::build kitlef_$name {gds lef}]
    lassign [so::with_env [list PDK_ROOT $kit] lefcheck.tcl -build $b] code out
    so::check_fail $pattern $code $out
}

gate "lefcheck: the product's LEF passes: pins on their shapes, SIZE = prBoundary, the kit's site, symmetry and LEF forms" {
    set b [so::build lef_product {gds lef}]
    so::expect_pass lefcheck.tcl -build $b
}

gate "lefcheck: the product's LEF carries each form the kit writes (read here from the LEF's text)" {
    set t [tl::read_file [so::product lef]]
    set block [list apply {{t name} { string range $t {*}[pin_span $t $name] }}]
    if {![regexp "\n\\s*FOREIGN $so::cell 0 0 ;" $t]} { fail "no 'FOREIGN $so::cell 0 0'" }
    foreach p {VDD VSS} {
        if {![regexp {\n\s*SHAPE ABUTMENT ;} [{*}$block $t $p]]} { fail "PIN $p has no SHAPE ABUTMENT" }
    }
    foreach p [list $in1 $in2] {
        if {![regexp {\n\s*ANTENNAMODEL OXIDE1 ;\s*\n\s*ANTENNAGATEAREA \S+ LAYER Metal1 ;} [{*}$block $t $p]]} {
            fail "PIN $p has no 'ANTENNAMODEL OXIDE1' followed by 'ANTENNAGATEAREA value LAYER Metal1'"
        }
    }
    set obs [string range $t {*}[obs_span $t]]
    # The Via1 form (cuts listed beside the Metal2 above them) has a subject only in a cell that draws
    # Metal2; no cell of the library does, and the stand-in below carries that form.
    if {[regexp {\n\s*LAYER Metal2 ;} $obs] && ![regexp {\n\s*LAYER Via1 ;\s*\n\s*RECT } $obs]} { fail "the OBS lists Metal2 and no Via1 RECT" }
    if {[regexp {NOWIREEXTENSIONATPIN} $t]} { fail "the LEF still has NOWIREEXTENSIONATPIN" }
}

# damage.lef_pin on every cell of the pins table, on each side: the first rectangle of the cell's first
# input (its CDL's *.PININFO order) moved one grid step off its shape, the other cells intact beside it.
foreach c $so::cells {
    if {[catch {lindex [so::inputs $c] 0} pin]} { set pin "(inputs unread: $pin)" }
    foreach {side n} {right 1 left -1} {
        fault "damage.lef_pin: lefcheck: $c: the first rectangle of PIN $pin moved one grid step $side off its shape fails, naming only $c's $pin" [list apply {{c side n} {
            set pin [lindex [so::inputs $c] 0]
            set b [so::build lef_moved_${c}_$side {gds lef}]
            set f [file join $b cells $c $c.lef]
            tl::write_file $f [join [move_first_rect [split [tl::read_file $f] \n] $pin [expr {$n * [lindex [so::kit_grid] 0]}]] \n]
            set out [so::expect_fail "(^|; )$c: PIN $pin RECT .* is not inside" lefcheck.tcl -build $b]
            lassign [so::verdict $out] - text
            if {[pins_named $text] ne [list $pin]} { fail "the failure names pins [pins_named $text], expected only $pin: $text" }
            foreach o $so::cells {
                if {$o ne $c && [regexp "(^|; )$o: " $text]} { fail "the failure names the intact cell $o: $text" }
            }
        }} $c $side $n]
    }
}

fault "lefcheck: PIN $in2 missing from the LEF fails" {
    set b [lef_case lef_nopin {
        if {![regsub "\n\\s*PIN $::in2\\s*\n.*?\n\\s*END $::in2\\s*\n" $t "\n" t]} { error "no PIN $::in2 block" }
        set t
    }]
    so::expect_fail "GDS pin label $in2 has no LEF PIN" lefcheck.tcl -build $b -cell $so::cell
}

fault "lefcheck: SIZE one site wider than the prBoundary fails" {
    set b [lef_case lef_size {
        if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t all w h]} { error "no SIZE in the LEF" }
        string map [list $all "SIZE [grid_add [expr {$w + $::site_width}] 0] BY $h ;"] $t
    }]
    so::expect_fail {SIZE .* differs from the prBoundary} lefcheck.tcl -build $b -cell $so::cell
}
# SIZE one grid step off the prBoundary, each side, in width and in height.
foreach {dim side n} {width above 1 width below -1 height above 1 height below -1} {
    fault "lefcheck: SIZE $dim one grid step $side the prBoundary's fails" [list apply {{dim side n} {
        set b [lef_case lef_size_${dim}_$side [string map [list @D $dim @N $n] {
            if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $t all w h]} { error "no SIZE in the LEF" }
            if {"@D" eq "width"} { set w [grid_add $w @N] } else { set h [grid_add $h @N] }
            string map [list $all "SIZE $w BY $h ;"] $t
        }]]
        so::expect_fail {SIZE .* differs from the prBoundary} lefcheck.tcl -build $b -cell $so::cell
    }} $dim $side $n]
}
# ORIGIN one grid step off 0 0, each side.
foreach {side n} {above 1 below -1} {
    fault "lefcheck: ORIGIN one grid step $side 0 (in x) fails" [list apply {{side n} {
        set x [grid_add 0 $n]
        set b [lef_case lef_origin_$side [string map [list @X $x] { regsub {ORIGIN\s+\S+\s+(\S+)\s*;} $t {ORIGIN @X \1 ;} }]]
        so::expect_fail "ORIGIN $x \\S+ is not 0 0" lefcheck.tcl -build $b -cell $so::cell
    }} $side $n]
}

# The manufacturing grid: a coordinate one digit finer than the grid's decimals is off it (the cases
# one grid step away are on it and fail for their own reasons above and below).
fault "lefcheck: a RECT coordinate of PIN $in1 off the kit's manufacturing grid (one digit finer than it) fails" {
    lassign [so::kit_grid] g digits
    set t [tl::read_file [so::product lef]]
    set block [string range $t {*}[pin_span $t $in1]]
    if {![regexp {(RECT\s+)(\S+)} $block all pre x1]} { fail "no RECT in PIN $in1" }
    set x [format %.[expr {$digits + 1}]f [expr {$x1 + 0.1 ** ($digits + 1)}]]
    set b [lef_case lef_offgrid [string map [list @A $all @X "${pre}$x"] {
        edit_pin $t $::in1 {apply {{block} { string map [list "@A" "@X"] $block }}}
    }]]
    so::expect_fail "PIN $in1 RECT value $x is not on the kit's manufacturing grid $g" lefcheck.tcl -build $b -cell $so::cell
}

# ---- the kit's LEF forms (item by item, one damaged copy each) ----

fault "lefcheck: NOWIREEXTENSIONATPIN back in the header fails" {
    set b [lef_case lef_nowire { regsub {^([^\n]*\n)} $t "\\1  NOWIREEXTENSIONATPIN ON ;\n" }]
    so::expect_fail {header statement 'NOWIREEXTENSIONATPIN ON' is not one the kit's LEF has} lefcheck.tcl -build $b -cell $so::cell
}

fault "lefcheck: FOREIGN without its point (Magic's form) fails" {
    set b [lef_case lef_foreign_nopoint { regsub {FOREIGN (\S+) [^;\n]*;} $t {FOREIGN \1 ;} }]
    so::expect_fail "'FOREIGN $so::cell' is not the kit's form 'FOREIGN $so::cell 0 0'" lefcheck.tcl -build $b -cell $so::cell
}
foreach {side n} {above 1 below -1} {
    fault "lefcheck: the FOREIGN point one grid step $side the kit's 0 0 (in y) fails" [list apply {{side n} {
        set y [grid_add 0 $n]
        set b [lef_case lef_foreign_$side [string map [list @Y $y] { regsub {FOREIGN (\S+) [^;\n]*;} $t {FOREIGN \1 0 @Y ;} }]]
        so::expect_fail "'FOREIGN $so::cell 0 $y' is not the kit's form 'FOREIGN $so::cell 0 0'" lefcheck.tcl -build $b -cell $so::cell
    }} $side $n]
}
fault "lefcheck: FOREIGN naming another cell fails" {
    set b [lef_case lef_foreign_name { regsub {FOREIGN (\S+) } $t {FOREIGN \1_other } }]
    so::expect_fail "'FOREIGN ${so::cell}_other 0 0' is not the kit's form" lefcheck.tcl -build $b -cell $so::cell
}

foreach p {VDD VSS} {
    fault "lefcheck: SHAPE ABUTMENT removed from PIN $p alone fails, naming only $p" [list apply {{p} {
        set b [lef_case lef_shape_$p [string map [list @P $p] {
            edit_pin $t @P {apply {{block} { regsub {\n\s*SHAPE ABUTMENT ;} $block "" }}}
        }]]
        set out [so::expect_fail "PIN $p \\(USE \\S+\\) has SHAPE '', the kit's USE \\S+ pins have SHAPE 'ABUTMENT'" lefcheck.tcl -build $b]
        lassign [so::verdict $out] - text
        if {[pins_named $text] ne [list $p]} { fail "the failure names pins [pins_named $text], expected only $p: $text" }
    }} $p]
}
fault "lefcheck: SHAPE ABUTMENT on the signal pin X fails" {
    set b [lef_case lef_shape_X { edit_pin $t X {apply {{block} { regsub {(\n\s*USE SIGNAL ;)} $block "\\1\n    SHAPE ABUTMENT ;" }}} }]
    set out [so::expect_fail {PIN X \(USE SIGNAL\) has SHAPE 'ABUTMENT', the kit's USE SIGNAL pins have SHAPE ''} lefcheck.tcl -build $b -cell $so::cell]
}

fault "lefcheck: ANTENNAMODEL removed from PIN $in1 alone fails, naming only $in1" {
    set b [lef_case lef_model_gone { edit_pin $t $::in1 {apply {{block} { regsub {\n\s*ANTENNAMODEL \S+ ;} $block "" }}} }]
    set out [so::expect_fail "PIN $in1: 'ANTENNAGATEAREA \\S+ LAYER Metal1' has no ANTENNAMODEL OXIDE1 before it" lefcheck.tcl -build $b]
    lassign [so::verdict $out] - text
    if {[pins_named $text] ne [list $in1]} { fail "the failure names pins [pins_named $text], expected only $in1: $text" }
}
fault "lefcheck: ANTENNAMODEL OXIDE2 on PIN $in1 (not the kit's model) fails" {
    set b [lef_case lef_model_other { edit_pin $t $::in1 {apply {{block} { regsub {ANTENNAMODEL OXIDE1 ;} $block "ANTENNAMODEL OXIDE2 ;" }}} }]
    so::expect_fail "PIN $in1: 'ANTENNAMODEL OXIDE2' is not the kit's ANTENNAMODEL OXIDE1" lefcheck.tcl -build $b -cell $so::cell
}
fault "lefcheck: ANTENNAMODEL on the output X, which has no gate area, fails" {
    set b [lef_case lef_model_x { edit_pin $t X {apply {{block} { regsub {(\n\s*USE SIGNAL ;)} $block "\\1\n    ANTENNAMODEL OXIDE1 ;" }}} }]
    so::expect_fail {PIN X has ANTENNAMODEL and no ANTENNAGATEAREA} lefcheck.tcl -build $b -cell $so::cell
}

fault "lefcheck: LAYER dropped from the ANTENNAGATEAREA of PIN $in1 alone fails, naming only $in1" {
    set b [lef_case lef_antlayer_gate { edit_pin $t $::in1 {apply {{block} { regsub {(ANTENNAGATEAREA \S+) LAYER \S+ ;} $block {\1 ;} }}} }]
    set out [so::expect_fail "PIN $in1: 'ANTENNAGATEAREA \\S+' has no LAYER" lefcheck.tcl -build $b]
    lassign [so::verdict $out] - text
    if {[pins_named $text] ne [list $in1]} { fail "the failure names pins [pins_named $text], expected only $in1: $text" }
}
fault "lefcheck: LAYER dropped from the ANTENNADIFFAREA of PIN X fails" {
    set b [lef_case lef_antlayer_diff { edit_pin $t X {apply {{block} { regsub {(ANTENNADIFFAREA \S+) LAYER \S+ ;} $block {\1 ;} }}} }]
    so::expect_fail {PIN X: 'ANTENNADIFFAREA \S+' has no LAYER} lefcheck.tcl -build $b -cell $so::cell
}
fault "lefcheck: an antenna statement of PIN $in1 on Metal2, a layer its PORT does not have, fails" {
    set b [lef_case lef_antlayer_m2 { edit_pin $t $::in1 {apply {{block} { regsub {(ANTENNAGATEAREA \S+) LAYER Metal1 ;} $block {\1 LAYER Metal2 ;} }}} }]
    so::expect_fail "PIN $in1: 'ANTENNAGATEAREA \\S+ LAYER Metal2': Metal2 is not a layer of the pin's PORT" lefcheck.tcl -build $b -cell $so::cell
}

# The OBS Via1 cuts: each is one of the GDS's, each GDS cut is listed.
# No cell of the library draws Metal2 or Via1 (each is drawn in GatPoly and Metal1 alone), so the
# product's OBS lists no Via1 to damage. These cases run on a stand-in instead: a scratch build of the
# products where the first cell's GDS gets one Metal2 strap and two Via1 cuts on it (GDS layers read
# here from the kit's layer map), and its LEF's OBS lists them in the form the kit's LEF has (the cuts,
# then the Metal2 above them). The check compares shapes, not nets, so the stand-in's shapes need not
# join anything. Each fault damages the stand-in's LEF.
set m2_strap {1.515 0.815 1.705 2.985}
set m2_cuts {{1.515 0.865 1.705 1.055} {1.515 2.745 1.705 2.935}}

# The GDS layer {layer datatype} of NAME's drawn shapes in the kit's layer map (its VIA line).
proc kit_map_layer {name} {
    set f [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.map]
    foreach line [split [tl::read_file $f] \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 4 && [lindex $w 0] eq $name && "VIA" in [split [lindex $w 1] ,]} { return [lrange $w 2 3] }
    }
    error "the kit's layer map has no VIA line for $name"
}
# The stand-in (see above) in a scratch build NAME, its LEF then edited by EDIT (a lambda body on the
# text t, returning the new text; none: the stand-in as made); an error when the edit changes nothing.
proc m2_case {name {edit ""}} {
    set b [so::build $name {gds lef}]
    set gds [file join $b cells $so::cell $so::cell.gds]
    set py {
import sys
import klayout.db as db
path, name = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(path)
cell = ly.cell(name)
if cell is None:
    sys.exit("no cell " + name)
for ld, boxes in ((sys.argv[3], sys.argv[4]), (sys.argv[5], sys.argv[6])):
    l, d = (int(v) for v in ld.split())
    v = [float(x) for x in boxes.split()]
    for i in range(0, len(v), 4):
        cell.shapes(ly.layer(l, d)).insert(db.DBox(*v[i:i + 4]))
ly.write(path)
print("stand-in: added")
}
    lassign [tl::run $so::py -c $py $gds $so::cell [kit_map_layer Metal2] $::m2_strap \
                 [kit_map_layer Via1] [join $::m2_cuts " "]] code out
    if {$code != 0 || ![string match "*stand-in: added*" $out]} { error "the stand-in's GDS was not made: $out" }
    set f [file join $b cells $so::cell $so::cell.lef]
    set t [tl::read_file $f]
    set add "      LAYER Via1 ;\n"
    foreach r $::m2_cuts { append add "        RECT [join $r " "] ;\n" }
    append add "      LAYER Metal2 ;\n        RECT [join $::m2_strap " "] ;\n"
    lassign [obs_span $t] a e
    set obs [string range $t $a $e]
    if {![regexp -indices {\n\s*END\s*\n$} $obs end]} { error "the OBS has no END line" }
    set at [expr {$a + [lindex $end 0] + 1}]
    set t [string range $t 0 [expr {$at - 1}]]$add[string range $t $at end]
    if {$edit ne ""} {
        set t2 [apply [list t $edit] $t]
        if {$t2 eq $t} { error "m2_case $name: the edit changed nothing" }
        set t $t2
    }
    tl::write_file $f $t
    return $b
}
# The stand-in's LEF text, as made (scratch build NAME).
proc m2_lef {name} {
    return [tl::read_file [file join [m2_case $name] cells $so::cell $so::cell.lef]]
}
proc obs_edit {t body} {
    lassign [obs_span $t] a b
    set obs [string range $t $a $b]
    set new [apply [list obs $body] $obs]
    if {$new eq $obs} { error "the OBS edit changed nothing" }
    return [string replace $t $a $b $new]
}
# The Via1 RECT lines of an OBS text.
proc via1_rects {obs} {
    if {![regexp {LAYER Via1 ;\s*\n((?:\s*RECT [^\n]*\n)+)} $obs -> rects]} { error "no Via1 rectangles in the OBS" }
    return [lmap l [split [string trimright $rects \n] \n] { string trim $l }]
}
gate "lefcheck: the Metal2 stand-in (the product with a Metal2 strap and two Via1 cuts in its GDS and OBS) passes" {
    set b [m2_case lef_m2_base]
    if {![regexp {\n\s*LAYER Via1 ;\s*\n\s*RECT } [tl::read_file [file join $b cells $so::cell $so::cell.lef]]]} { fail "the stand-in's OBS lists no Via1 RECT" }
    so::expect_pass lefcheck.tcl -build $b -cell $so::cell
}
fault "lefcheck: the OBS without its Via1 cuts (Magic's form) fails" {
    set b [m2_case lef_obs_novia { obs_edit $t { regsub {\n\s*LAYER Via1 ;(\s*\n\s*RECT [^\n]*)+} $obs "" } }]
    so::expect_fail {the OBS lists Metal2 and not the Via1 cuts below it} lefcheck.tcl -build $b -cell $so::cell
}
# The whole OBS deleted: every cut layer of the kit's tech LEF is compared whatever the LEF lists, so
# each Via1 cut of the GDS fails, and the GDS's Metal2 that no OBS or PORT lists.
fault "lefcheck: the whole OBS removed fails, naming every Via1 cut of the GDS and its Metal2" {
    set t [m2_lef lef_obs_gone_base]
    set cuts [llength [via1_rects [string range $t {*}[obs_span $t]]]]
    set b [m2_case lef_obs_gone {
        lassign [obs_span $t] a b
        string replace $t $a $b "\n"
    }]
    set out [so::expect_fail {the GDS Via1 cut \S+ \S+ \S+ \S+ is not an OBS Via1 RECT} lefcheck.tcl -build $b -cell $so::cell]
    lassign [so::verdict $out] - text
    set n [regexp -all {the GDS Via1 cut \S+ \S+ \S+ \S+ is not an OBS Via1 RECT} $text]
    if {$n != $cuts} { fail "the failure names $n Via1 cuts, the stand-in's OBS lists $cuts: $text" }
    if {![regexp {the GDS has [1-9][0-9]* Metal2 shape\(s\) and the LEF lists no Metal2} $text]} { fail "the GDS's Metal2 is not named: $text" }
}
fault "lefcheck: one Via1 cut missing from the OBS fails, naming that cut only" {
    set t [m2_lef lef_obs_onevia_base]
    set rects [via1_rects [string range $t {*}[obs_span $t]]]
    if {[llength $rects] < 2} { fail "fewer than two Via1 cuts in the stand-in's OBS" }
    set gone [lindex $rects 0]
    set b [m2_case lef_obs_onevia [string map [list @R $gone] { obs_edit $t { string map [list "@R\n" ""] $obs } }]]
    lassign [lrange $gone 1 4] x1 y1 x2 y2
    set out [so::expect_fail "the GDS Via1 cut [format %.4f $x1] [format %.4f $y1] [format %.4f $x2] [format %.4f $y2] is not an OBS Via1 RECT" lefcheck.tcl -build $b -cell $so::cell]
    lassign [so::verdict $out] - text
    if {[regexp -all {Via1 cut} $text] != 1} { fail "the failure names more than one cut: $text" }
}
foreach {side n} {right 1 left -1} {
    fault "lefcheck: one Via1 cut of the OBS moved one grid step $side fails" [list apply {{side n} {
        set t [m2_lef lef_obs_via_${side}_base]
        set rects [via1_rects [string range $t {*}[obs_span $t]]]
        set r [lindex $rects 0]
        lassign [lrange $r 1 4] x1 y1 x2 y2
        set moved "RECT [grid_add $x1 $n] $y1 [grid_add $x2 $n] $y2 ;"
        set b [m2_case lef_obs_via_$side [string map [list @R $r @M $moved] { obs_edit $t { string map [list "@R" "@M"] $obs } }]]
        so::expect_fail "OBS Via1 RECT [grid_add $x1 $n] $y1 [grid_add $x2 $n] $y2 is not a Via1 cut of the GDS" lefcheck.tcl -build $b -cell $so::cell
    }} $side $n]
}
fault "lefcheck: an extra Via1 RECT in the OBS, where the GDS has no cut, fails" {
    set t [m2_lef lef_obs_via_extra_base]
    set rects [via1_rects [string range $t {*}[obs_span $t]]]
    set r [lindex $rects 0]
    lassign [lrange $r 1 4] x1 y1 x2 y2
    # One cut height plus one grid step above the first cut: apart from it, on no other cut.
    set dy [expr {($y2 - $y1) / [lindex [so::kit_grid] 0] + 1}]
    set extra "RECT $x1 [grid_add $y1 $dy] $x2 [grid_add $y2 $dy] ;"
    set b [m2_case lef_obs_via_extra [string map [list @R $r @E $extra] { obs_edit $t { string map [list "@R" "@R\n        @E"] $obs } }]]
    so::expect_fail "OBS Via1 RECT $x1 [grid_add $y1 $dy] $x2 [grid_add $y2 $dy] is not a Via1 cut of the GDS" lefcheck.tcl -build $b -cell $so::cell
}

# ---- the forms come from the kit's files: damaged copies of the kit's LEF ----

fault "lefcheck: a kit whose macros write FOREIGN without a point makes the product's 'FOREIGN C 0 0' fail" {
    kit_fail foreign_nopoint stdcell { regsub -all {(\n\s*FOREIGN \S+) [^;\n]*;} $t {\1 ;} } \
        "'FOREIGN $so::cell 0 0' is not the kit's form 'FOREIGN $so::cell'"
}
fault "lefcheck: a kit whose macros disagree on the FOREIGN point fails: the form cannot be read" {
    kit_fail foreign_mixed stdcell { regsub {(\n\s*FOREIGN \S+) 0 0 ;} $t {\1 0 1 ;} } \
        {the kit's LEF does not show one form of the FOREIGN point}
}
fault "lefcheck: a kit whose POWER pins carry no SHAPE makes the product's SHAPE ABUTMENT on VDD fail" {
    kit_fail shape_power stdcell { regsub -all {(USE POWER ;\s*\n)\s*SHAPE ABUTMENT ;\s*\n} $t {\1} } \
        {PIN VDD \(USE POWER\) has SHAPE 'ABUTMENT', the kit's USE POWER pins have SHAPE ''}
}
fault "lefcheck: a kit whose one OBS lists Metal2 without Via1 fails: the cut form cannot be read" {
    # Every Via1 layer and its rectangles dropped from the OBS blocks of the kit's LEF.
    kit_fail obs_cut stdcell {
        set out {}; set in_obs 0; set drop 0; set dropped 0
        foreach l [split $t \n] {
            if {[regexp {^\s*OBS\s*$} $l]} { set in_obs 1 }
            if {$in_obs && [regexp {^\s*END\M} $l]} { set in_obs 0 }
            if {$in_obs && [regexp {^\s*LAYER (\S+) ;} $l -> layer]} { set drop [expr {$layer eq "Via1"}] }
            if {$in_obs && $drop} { incr dropped; continue }
            lappend out $l
        }
        if {!$dropped} { error "no Via1 in any OBS of the kit's LEF" }
        join $out \n
    } {OBS lists a routing layer without the cut below it}
}
fault "lefcheck: a kit with twice the manufacturing grid makes the product's coordinates off it fail" {
    lassign [so::kit_grid] g digits
    set g2 [format %.${digits}f [expr {2 * $g}]]
    kit_fail grid tech [string map [list @G $g @H $g2] { regsub {MANUFACTURINGGRID\s+@G\s*;} $t {MANUFACTURINGGRID @H ;} }] \
        "is not on the kit's manufacturing grid $g2"
}

# ---- the tables the step reads ----
fault "lefcheck: an empty pins table fails, naming the table" {
    set d [tl::source_copy lef_emptypins]
    tl::empty_table $d/docs/spec.md pins
    set b [so::build lef_emptypins_build {gds lef}]
    so::copy_expect_fail $d {pins table lists no cell} lefcheck.tcl -build $b
}

so::garbled_file lef_lef lefcheck.tcl lef {no END|without ';'|has no MACRO|unexpected END}
so::garbled_file lef_gds lefcheck.tcl gds {lefcheck\.py exited .*cannot read}
so::garbled_env lef lefcheck.tcl
