# Gate "lefcheck": the cell's regenerated LEF (build/cells/C/C.lef) against its GDS (C.gds) and against
# the conventions of the kit's stdcell LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef), read from the
# kit's file on every run, never restated here:
#   - each LEF pin rectangle is on Metal1 and lies inside the Metal1 (8/0 and 8/2) connected to the pin
#     shape (8/2) labelled with that pin's name, and the labelled pin shapes are covered by the pin's
#     rectangles (so a rectangle moved off its shape fails even when it lands on other metal);
#   - every GDS pin label (8/25) has a LEF pin, and every LEF pin has a label on a pin shape;
#   - SIZE equals the prBoundary (189/4), which starts at the origin like ORIGIN; SIZE is a whole number
#     of the kit's CoreSite (its SITE in the kit's LEF); CLASS CORE, and the SITE and SYMMETRY that every
#     kit macro of that class has;
#   - every number of the macro (SIZE, ORIGIN, FOREIGN, RECT) lies on the manufacturing grid of the kit's
#     tech LEF (MANUFACTURINGGRID), and coordinates are compared in whole steps of that grid;
#   - the kit's forms: each header statement is one the kit's LEF header has (NOWIREEXTENSIONATPIN is
#     not); FOREIGN names the macro with the point every kit macro gives; each pin carries the SHAPE the
#     kit's pins of its USE carry (ABUTMENT on POWER and GROUND); a pin with ANTENNAGATEAREA has the
#     kit's ANTENNAMODEL before it, and a pin without has none; each antenna statement ends in
#     LAYER L, L a layer of the pin's PORT; where the OBS (or a PORT) lists a routing layer above the
#     lowest, it lists the cut layer below it too (Via1 beside Metal2). Each of these forms is first read
#     from the kit's LEF, whose macros must all agree on it: a form the kit does not show one way fails
#     the gate;
#   - the cuts: on every cut layer between two routing layers of the kit's tech LEF (Via1 ... TopVia2;
#     Cont, below the lowest routing layer, is in no macro of the kit's LEF and has no line in its layer
#     map), whatever the LEF lists, the OBS rectangles of that layer are exactly the cuts of the GDS
#     on the layer the kit's layer map (libs.tech/klayout/tech/sg13g2.map) gives for it, so a GDS cut
#     the OBS does not list fails, the whole OBS deleted included; and a GDS shape on a routing layer
#     above the lowest (Metal2 ...) needs that layer in the OBS or a PORT.
# The LEF is parsed once, by lefcheck::parse (its statements read by signoff::statement); the geometry
# is measured by flow/lefcheck.py. Comparing the committed LEF with the regenerated one is the views
# gate's work, not this one's.
#   tclsh flow/lefcheck.tcl ?-cell "C ..."? ?-build DIR? ?-scratch DIR? ?-root DIR?
source [file join [file dirname [info script]] signoff.tcl]
namespace eval lefcheck {
    # The class of the project's cells (logic cells placed in the kit's rows).
    variable class CORE
}

# ---- numbers on the kit's manufacturing grid ----

# The kit's MANUFACTURINGGRID (tech LEF) as {TEXT DIGITS STEP}: STEP is the grid in units of 10^-DIGITS.
proc lefcheck::kit_grid {} {
    set text [signoff::slurp [signoff::kit_file libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]]
    regsub -all -line {#.*$} $text {} text
    if {![regexp {(?:^|\n)\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;} $text -> g]} {
        gate::fail lefcheck "the kit's tech LEF has no MANUFACTURINGGRID"
    }
    set digits [string length [string trimright [lindex [split $g .] 1] 0]]
    set step [signoff::units $g $digits]
    if {$step <= 0} { gate::fail lefcheck "the kit's MANUFACTURINGGRID $g is not positive" }
    return [list $g $digits $step]
}

# VALUE in grid steps of GRID ({TEXT DIGITS STEP}); an error naming WHAT when it is off the grid.
proc lefcheck::steps {value grid what} {
    lassign $grid g digits step
    if {[catch {signoff::units $value $digits} n] || $n % $step != 0} {
        error "$what $value is not on the kit's manufacturing grid $g"
    }
    return [expr {$n / $step}]
}

# ---- LEF parsing for the forms ----

# Index of the token after "END NAME" from I on; an error when there is none.
proc lefcheck::skip_to_end {toks i name} {
    set n [llength $toks]
    while {$i < $n - 1} {
        if {[lindex $toks $i] eq "END" && [lindex $toks [expr {$i + 1}]] eq $name} { return [expr {$i + 2}] }
        incr i
    }
    error "no END $name"
}

# A LEF text as a dict:
#   header   the top-level statements and blocks before, between and after the macros, each as its
#            words (a block as {KEYWORD NAME}); END LIBRARY ends the file
#   macros   names in file order; macro,NAME a dict:
#     stmts  the macro's own statements in order (word lists)
#     pins   names in order; pin,P {stmts {word lists outside PORT} ports {{LAYER words...} ...}}
#            (ports: every statement inside PORT ... END, each with the layer it is under)
#     obs    {{LAYER words...} ...} every statement of the OBS with the layer it is under
proc lefcheck::parse {text} {
    set toks [signoff::lef_tokens $text]
    set n [llength $toks]
    set lef [dict create header {} macros {}]
    set i 0
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "END" && [lindex $toks [expr {$i + 1}]] eq "LIBRARY"} { incr i 2; break }
        if {$t eq "MACRO"} {
            set name [lindex $toks [expr {$i + 1}]]
            lassign [parse_macro $toks [expr {$i + 2}] $name] m i
            dict lappend lef macros $name
            dict set lef macro,$name $m
            continue
        }
        if {$t in {UNITS PROPERTYDEFINITIONS SPACING}} {
            dict lappend lef header [list $t]
            set i [skip_to_end $toks [expr {$i + 1}] $t]
            continue
        }
        if {$t in {SITE LAYER VIA VIARULE NONDEFAULTRULE}} {
            set name [lindex $toks [expr {$i + 1}]]
            dict lappend lef header [list $t $name]
            set i [skip_to_end $toks [expr {$i + 2}] $name]
            continue
        }
        lassign [signoff::statement $toks $i] w i
        dict lappend lef header $w
    }
    if {$i < $n} { error "text after END LIBRARY: [lrange $toks $i [expr {$i + 5}]]" }
    return $lef
}

# The statements of a PORT or OBS block from token I (after its keyword) to its END, each as
# {LAYER word ...} with the LAYER in force; returns {statements index-after-END}. WHAT names the block.
proc lefcheck::layered {toks i what} {
    set n [llength $toks]
    set layer ""; set out {}
    while {$i < $n && [lindex $toks $i] ne "END"} {
        lassign [signoff::statement $toks $i] w i
        if {[lindex $w 0] eq "LAYER"} { set layer [lindex $w 1] }
        lappend out [list $layer {*}$w]
    }
    if {$i >= $n} { error "$what has no END" }
    return [list $out [expr {$i + 1}]]
}

proc lefcheck::parse_macro {toks i name} {
    set n [llength $toks]
    set m [dict create stmts {} pins {} obs {}]
    while 1 {
        if {$i >= $n} { error "MACRO $name has no END $name" }
        set t [lindex $toks $i]
        if {$t eq "END"} {
            if {[lindex $toks [expr {$i + 1}]] ne $name} { error "unexpected END [lindex $toks [expr {$i + 1}]] in MACRO $name" }
            return [list $m [expr {$i + 2}]]
        }
        if {$t eq "PIN"} {
            set pin [lindex $toks [expr {$i + 1}]]
            set p [dict create stmts {} ports {}]
            incr i 2
            while 1 {
                if {$i >= $n} { error "PIN $pin has no END $pin" }
                set t [lindex $toks $i]
                if {$t eq "END"} {
                    if {[lindex $toks [expr {$i + 1}]] ne $pin} { error "unexpected END [lindex $toks [expr {$i + 1}]] in PIN $pin" }
                    incr i 2; break
                }
                if {$t eq "PORT"} {
                    lassign [layered $toks [expr {$i + 1}] "PIN $pin: PORT"] stmts i
                    foreach x $stmts { dict lappend p ports $x }
                    continue
                }
                lassign [signoff::statement $toks $i] w i
                dict lappend p stmts $w
            }
            dict lappend m pins $pin
            dict set m pin,$pin $p
            continue
        }
        if {$t eq "OBS"} {
            lassign [layered $toks [expr {$i + 1}] "MACRO $name: OBS"] stmts i
            foreach x $stmts { dict lappend m obs $x }
            continue
        }
        lassign [signoff::statement $toks $i] w i
        dict lappend m stmts $w
    }
}

# The statements of a list whose first word is KEY.
proc lefcheck::with_key {stmts key} {
    return [lmap s $stmts { if {[lindex $s 0] ne $key} continue; set s }]
}

# Cut layers a list of {LAYER words...} statements is missing: for each routing layer it lists that
# has a cut layer below it (BELOW), that cut layer must be listed too. Returns {{ROUTING CUT} ...}.
proc lefcheck::missing_cuts {stmts below} {
    set layers [lsort -unique [lmap s $stmts { lindex $s 0 }]]
    set miss {}
    foreach l $layers {
        if {[dict exists $below $l] && [dict get $below $l] ni $layers} { lappend miss [list $l [dict get $below $l]] }
    }
    return $miss
}

# One value that every item of VALUES agrees on; gate failure naming WHAT when they differ or there is none.
proc lefcheck::one_form {values what} {
    set u [lsort -unique $values]
    if {[llength $u] != 1} {
        gate::fail lefcheck "the kit's LEF does not show one form of $what (found [llength $u]: [join [lmap v [lrange $u 0 3] {string cat '$v'}] {, }])"
    }
    return [lindex $u 0]
}

# The conventions of the kit's stdcell LEF, read from it: a dict
#   header {KEYWORD ...}  foreign POINT  site,CLASS S  symmetry,CLASS S  shape,USE {VALUES}
#   model M  macros N (macros read)  obs_cut_cases N (OBS or PORTs that list a layer above the lowest)
proc lefcheck::kit_conventions {below} {
    set path [signoff::kit_file libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
    if {[catch {parse [signoff::slurp $path]} kit]} { gate::fail lefcheck "the kit's stdcell LEF: $kit" }
    set macros [dict get $kit macros]
    if {![llength $macros]} { gate::fail lefcheck "the kit's stdcell LEF has no MACRO" }
    set kc [dict create macros [llength $macros]]
    dict set kc header [lsort -unique [lmap s [dict get $kit header] { lindex $s 0 }]]
    set foreign {}; set classes {}; set shapes {}; set models {}; set cut_cases 0
    foreach name $macros {
        set m [dict get $kit macro,$name]
        set f [with_key [dict get $m stmts] FOREIGN]
        if {[llength $f] != 1 || [lindex $f 0 1] ne $name} { gate::fail lefcheck "the kit's MACRO $name has no FOREIGN $name" }
        lappend foreign [lrange [lindex $f 0] 2 end]
        set class [lrange [lindex [with_key [dict get $m stmts] CLASS] 0] 1 end]
        dict lappend classes $class [list [lrange [lindex [with_key [dict get $m stmts] SITE] 0] 1 end] \
                                          [lrange [lindex [with_key [dict get $m stmts] SYMMETRY] 0] 1 end]]
        foreach pin [dict get $m pins] {
            set p [dict get $m pin,$pin]
            set st [dict get $p stmts]
            set use [lindex [with_key $st USE] 0 1]
            dict lappend shapes $use [lmap s [with_key $st SHAPE] { lindex $s 1 }]
            if {[set bad [antenna_problems $st [dict get $p ports] ""]] ne ""} {
                gate::fail lefcheck "the kit's LEF does not show one antenna form: MACRO $name PIN $pin: [join $bad {; }]"
            }
            foreach s [with_key $st ANTENNAMODEL] { lappend models [lindex $s 1] }
            if {[lsearch -exact -index 0 $st ANTENNAGATEAREA] < 0 && [llength [with_key $st ANTENNAMODEL]]} {
                gate::fail lefcheck "the kit's MACRO $name PIN $pin has ANTENNAMODEL without ANTENNAGATEAREA"
            }
            set ports [lmap s [dict get $p ports] { lindex $s 0 }]
            if {[llength [lmap l [lsort -unique $ports] { if {![dict exists $below $l]} continue; set l }]]} { incr cut_cases }
            if {[llength [missing_cuts [dict get $p ports] $below]]} {
                gate::fail lefcheck "the kit's MACRO $name PIN $pin lists a routing layer without the cut below it: the cut convention cannot be read"
            }
        }
        set obs [dict get $m obs]
        if {[llength [lmap s $obs { if {![dict exists $below [lindex $s 0]]} continue; set s }]]} { incr cut_cases }
        if {[llength [missing_cuts $obs $below]]} {
            gate::fail lefcheck "the kit's MACRO $name OBS lists a routing layer without the cut below it: the cut convention cannot be read"
        }
    }
    dict set kc foreign [one_form $foreign "the FOREIGN point"]
    dict for {class forms} $classes {
        lassign [one_form $forms "SITE and SYMMETRY in its CLASS $class macros"] s y
        dict set kc site,$class $s
        dict set kc symmetry,$class $y
    }
    dict for {use forms} $shapes { dict set kc shape,$use [one_form $forms "SHAPE on its USE $use pins"] }
    dict set kc model [one_form $models ANTENNAMODEL]
    if {!$cut_cases} { gate::fail lefcheck "no macro of the kit's LEF lists a layer above the lowest routing layer: the cut convention cannot be read" }
    dict set kc obs_cut_cases $cut_cases
    return $kc
}

# The antenna forms of one pin (statements ST outside PORT, PORT statements PORTS): each statement
# ANTENNA* but ANTENNAMODEL ends in LAYER L with L a layer of the PORT; ANTENNAMODEL (MODEL when not
# "") comes before the first ANTENNAGATEAREA. Returns the problems.
proc lefcheck::antenna_problems {st ports model} {
    set bad {}
    set layers [lsort -unique [lmap s $ports { lindex $s 0 }]]
    set seen_model 0
    foreach s $st {
        set key [lindex $s 0]
        if {![string match ANTENNA* $key]} continue
        if {$key eq "ANTENNAMODEL"} {
            set seen_model 1
            if {$model ne "" && [lindex $s 1] ne $model} { lappend bad "'[join $s { }]' is not the kit's ANTENNAMODEL $model" }
            continue
        }
        if {[llength $s] != 4 || [lindex $s 2] ne "LAYER"} {
            lappend bad "'[join $s { }]' has no LAYER (the kit writes '$key value LAYER layer')"
            continue
        }
        if {[lindex $s 3] ni $layers && $key in {ANTENNAGATEAREA ANTENNADIFFAREA}} {
            lappend bad "'[join $s { }]': [lindex $s 3] is not a layer of the pin's PORT"
        }
        if {$key eq "ANTENNAGATEAREA" && !$seen_model} {
            lappend bad "'[join $s { }]' has no ANTENNAMODEL[expr {$model eq "" ? "" : " $model"}] before it (the kit's form)"
        }
    }
    return $bad
}

# ---- the checks of one cell ----

# The forms of the kit's LEF in the parsed LEF L (lefcheck::parse), whose MACRO CELL exists.
proc lefcheck::forms {l cell kc below grid} {
    variable class
    set bad {}
    foreach s [dict get $l header] {
        set key [lindex $s 0]
        if {$key ni [dict get $kc header]} {
            lappend bad "header statement '[join $s { }]' is not one the kit's LEF has (the kit's header: [join [dict get $kc header] { }])"
        }
    }
    set m [dict get $l macro,$cell]
    set st [dict get $m stmts]
    # FOREIGN: the macro's own name and the kit's point.
    set f [with_key $st FOREIGN]
    set want [join [concat FOREIGN $cell [dict get $kc foreign]] { }]
    if {[llength $f] != 1} {
        lappend bad "[llength $f] FOREIGN statements, the kit writes one: '$want'"
    } elseif {[join [lindex $f 0] { }] ne $want} {
        lappend bad "'[join [lindex $f 0] { }]' is not the kit's form '$want'"
    }
    # CLASS, and the SITE and SYMMETRY of the kit's macros of that class.
    set c [lrange [lindex [with_key $st CLASS] 0] 1 end]
    if {$c ne $class} {
        lappend bad "CLASS is '$c', not $class"
    } elseif {![dict exists $kc site,$c]} {
        lappend bad "the kit's LEF has no macro of CLASS $c"
    } else {
        set s [lrange [lindex [with_key $st SITE] 0] 1 end]
        set y [lrange [lindex [with_key $st SYMMETRY] 0] 1 end]
        if {$s ne [dict get $kc site,$c]} { lappend bad "SITE is '$s', not [dict get $kc site,$c] as in the kit's CLASS $c macros" }
        if {$y ne [dict get $kc symmetry,$c]} { lappend bad "SYMMETRY is '$y', not [dict get $kc symmetry,$c] as in the kit's CLASS $c macros" }
    }
    # Numbers on the grid.
    foreach s $st {
        if {[lindex $s 0] in {SIZE ORIGIN FOREIGN}} {
            foreach v [lrange $s 1 end] {
                if {![string is double -strict $v]} continue
                if {[catch {steps $v $grid "[lindex $s 0]"} e]} { lappend bad $e }
            }
        }
    }
    # Pins: SHAPE by USE, antenna forms, rectangles on the grid, cuts.
    foreach pin [dict get $m pins] {
        set p [dict get $m pin,$pin]
        set pst [dict get $p stmts]
        set use [lindex [with_key $pst USE] 0 1]
        set shape [lmap s [with_key $pst SHAPE] { lindex $s 1 }]
        if {![dict exists $kc shape,$use]} {
            lappend bad "PIN $pin: USE '$use' is not a USE of the kit's pins"
        } elseif {$shape ne [dict get $kc shape,$use]} {
            lappend bad "PIN $pin (USE $use) has SHAPE '$shape', the kit's USE $use pins have SHAPE '[dict get $kc shape,$use]'"
        }
        foreach b [antenna_problems $pst [dict get $p ports] [dict get $kc model]] { lappend bad "PIN $pin: $b" }
        set gate_areas [with_key $pst ANTENNAGATEAREA]
        set models [with_key $pst ANTENNAMODEL]
        if {![llength $gate_areas] && [llength $models]} {
            lappend bad "PIN $pin has ANTENNAMODEL and no ANTENNAGATEAREA (the kit writes it only before gate areas)"
        }
        foreach s [dict get $p ports] {
            if {[lindex $s 1] ne "RECT"} continue
            foreach v [lrange $s 2 end] { if {[catch {steps $v $grid "PIN $pin RECT value"} e]} { lappend bad $e } }
        }
        foreach mc [missing_cuts [dict get $p ports] $below] {
            lappend bad "PIN $pin: the PORT lists [lindex $mc 0] and not the [lindex $mc 1] cuts below it (the kit lists them)"
        }
    }
    foreach s [dict get $m obs] {
        if {[lindex $s 1] ne "RECT"} continue
        foreach v [lrange $s 2 end] { if {[catch {steps $v $grid "OBS [lindex $s 0] RECT value"} e]} { lappend bad $e } }
    }
    foreach mc [missing_cuts [dict get $m obs] $below] {
        lappend bad "the OBS lists [lindex $mc 0] and not the [lindex $mc 1] cuts below it (the kit lists them beside it)"
    }
    return $bad
}

# SIZE {W H} and ORIGIN {X Y} of a parsed macro M ("" when it has none); an error on a malformed one.
proc lefcheck::size_origin {m} {
    set size ""; set origin ""
    foreach s [dict get $m stmts] {
        switch -- [lindex $s 0] {
            SIZE {
                if {[llength $s] != 4 || [lindex $s 2] ne "BY"} { error "SIZE statement '[join $s { }]'" }
                set size [list [lindex $s 1] [lindex $s 3]]
            }
            ORIGIN {
                if {[llength $s] != 3} { error "ORIGIN statement '[join $s { }]'" }
                set origin [lrange $s 1 2]
            }
        }
    }
    return [list $size $origin]
}

# The four numbers of a RECT statement {LAYER RECT ?MASK n? x1 y1 x2 y2}; an error naming WHAT when
# there are not four numbers.
proc lefcheck::rect_numbers {s what} {
    set xy [lrange $s 2 end]
    if {[lindex $xy 0] eq "MASK"} { set xy [lrange $xy 2 end] }
    if {[llength $xy] != 4} { error "$what: RECT with [llength $xy] numbers" }
    foreach v $xy { if {![string is double -strict $v]} { error "$what: RECT value '$v'" } }
    return $xy
}

# The checks of one cell. The LEF is parsed once (lefcheck::parse); a LEF that cannot be parsed or has
# no MACRO CELL fails the cell at once. BELOW: signoff::kit_cuts_below.
proc lefcheck::check {o cell reports kitsite kc below grid} {
    set lefpath [signoff::product $o $cell lef]
    set gds [signoff::product $o $cell gds]
    if {[catch {parse [signoff::slurp $lefpath]} l]} { return [list "the LEF: $l"] }
    if {$cell ni [dict get $l macros]} { return [list "the LEF has no MACRO $cell"] }
    set m [dict get $l macro,$cell]
    set bad [forms $l $cell $kc $below $grid]
    if {[catch {size_origin $m} sizes]} { return [concat $bad [list $sizes]] }
    lassign $sizes size origin
    lassign $size w h
    lassign $kitsite sw sh
    if {$w ne ""} {
        if {[catch {
            set ws [steps $w $grid "SIZE width"]; set hs [steps $h $grid "SIZE height"]
            set sws [steps $sw $grid "the kit's site width"]; set shs [steps $sh $grid "the kit's site height"]
        } e]} {
            lappend bad $e
        } elseif {$hs != $shs || $ws % $sws != 0} {
            lappend bad "SIZE $w BY $h is not a whole number of the kit's CoreSite sites ($sw BY $sh)"
        }
    }
    # The LEF side for lefcheck.py: pin rectangles, OBS rectangles, the GDS layer of every cut layer
    # between two routing layers of the kit's tech LEF (whatever the LEF lists: a GDS cut the OBS does
    # not list fails), and of every routing layer above the lowest (a GDS shape on a layer the LEF
    # lists nowhere fails).
    set rects [file join $reports $cell.rects]
    set fh [open $rects w]
    set listed {}
    foreach p [dict get $m pins] {
        set nrect 0
        foreach s [dict get $m pin,$p ports] {
            lappend listed [lindex $s 0]
            switch -- [lindex $s 1] {
                RECT {
                    if {[catch {rect_numbers $s "PIN $p"} xy]} { lappend bad $xy; continue }
                    puts $fh "pin $p [lindex $s 0] $xy"
                    incr nrect
                }
                POLYGON { lappend bad "PIN $p has POLYGON shapes, which this check does not read" }
            }
        }
        if {!$nrect} { lappend bad "PIN $p has no RECT" }
    }
    foreach s [dict get $m obs] {
        lappend listed [lindex $s 0]
        if {[lindex $s 1] ne "RECT"} continue
        if {[catch {rect_numbers $s "OBS [lindex $s 0]"} xy]} { lappend bad $xy; continue }
        puts $fh "obs [lindex $s 0] $xy"
    }
    dict for {metal cut} $below {
        puts $fh "cutlayer $cut [signoff::kit_gds_layer $cut]"
        puts $fh "metallayer $metal [signoff::kit_gds_layer $metal]"
    }
    close $fh
    set facts [signoff::pyrun lefcheck.py $gds $cell $rects]
    set fh [open [file join $reports $cell.facts] w]; puts $fh $facts; close $fh
    set labels {}
    set seen_boundary 0
    set cut_lines {}; set cut_counts {}; set metal_counts {}
    foreach line [split $facts \n] {
        set w [split [string trim $line]]
        switch -- [lindex $w 0] {
            boundary {
                set seen_boundary 1
                if {[lindex $w 1] eq "none"} { lappend bad "the GDS has no prBoundary (189/4)"; continue }
                lassign [lrange $w 1 4] x1 y1 x2 y2
                if {[catch {
                    foreach v {x1 y1 x2 y2} { set g($v) [steps [set $v] $grid "prBoundary coordinate"] }
                } e]} { lappend bad $e; continue }
                if {$g(x1) != 0 || $g(y1) != 0} { lappend bad "prBoundary starts at $x1 $y1, not at the origin" }
                if {[llength $size] != 2} {
                    lappend bad "no SIZE"
                } elseif {[catch {
                    expr {[steps [lindex $size 0] $grid "SIZE width"] != $g(x2) - $g(x1) || [steps [lindex $size 1] $grid "SIZE height"] != $g(y2) - $g(y1)}
                } differs]} {
                    lappend bad $differs
                } elseif {$differs} {
                    lappend bad "SIZE [join $size { BY }] differs from the prBoundary [expr {$x2 - $x1}] x [expr {$y2 - $y1}]"
                }
                if {[llength $origin] == 2} {
                    if {[catch {expr {[steps [lindex $origin 0] $grid ORIGIN] != 0 || [steps [lindex $origin 1] $grid ORIGIN] != 0}} off]} {
                        lappend bad $off
                    } elseif {$off} {
                        lappend bad "ORIGIN $origin is not 0 0"
                    }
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
            gdscut {
                lassign [lrange $w 1 6] layer x1 y1 x2 y2 inobs
                dict incr cut_lines $layer
                if {!$inobs} { lappend bad "the GDS $layer cut $x1 $y1 $x2 $y2 is not an OBS $layer RECT" }
            }
            obscut {
                lassign [lrange $w 1 6] layer x1 y1 x2 y2 ingds
                if {!$ingds} { lappend bad "OBS $layer RECT $x1 $y1 $x2 $y2 is not a $layer cut of the GDS" }
            }
            gdscuts {
                lassign [lrange $w 1 2] layer n
                dict set cut_counts $layer $n
            }
            gdsmetal {
                lassign [lrange $w 1 2] layer n
                dict set metal_counts $layer $n
                if {$n > 0 && $layer ni $listed} {
                    lappend bad "the GDS has $n $layer shape(s) and the LEF lists no $layer (neither the OBS nor a PORT)"
                }
            }
            "" {}
            default { lappend bad "unparsed line from lefcheck.py: $line" }
        }
    }
    if {!$seen_boundary} { lappend bad "lefcheck.py printed no boundary line" }
    # Every layer handed to lefcheck.py reported, each cut layer with as many cuts as it counted.
    dict for {metal cut} $below {
        if {![dict exists $metal_counts $metal]} { lappend bad "lefcheck.py printed no gdsmetal line for $metal" }
        if {![dict exists $cut_counts $cut]} {
            lappend bad "lefcheck.py printed no gdscuts line for $cut"
        } elseif {[dict get $cut_counts $cut] != ([dict exists $cut_lines $cut] ? [dict get $cut_lines $cut] : 0)} {
            lappend bad "lefcheck.py counted [dict get $cut_counts $cut] $cut cuts and printed [expr {[dict exists $cut_lines $cut] ? [dict get $cut_lines $cut] : 0}]"
        }
    }
    foreach name [lsort -unique $labels] {
        if {$name ni [dict get $m pins]} { lappend bad "GDS pin label $name has no LEF PIN" }
    }
    foreach p [dict get $m pins] {
        if {$p ni $labels} { lappend bad "LEF PIN $p has no label in the GDS" }
    }
    return $bad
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

proc lefcheck::main {argv} {
    variable class
    set o [gate::opts $argv]
    set cells [signoff::cells $o]
    signoff::python
    set reports [gate::reports lefcheck]
    set grid [kit_grid]
    set below [signoff::kit_cuts_below]
    set kc [kit_conventions $below]
    if {![dict exists $kc site,$class]} { gate::fail lefcheck "the kit's LEF has no macro of CLASS $class" }
    set site [dict get $kc site,$class]
    set kitsite [kit_site $site]
    set bad {}
    foreach cell $cells {
        foreach b [check $o $cell $reports $kitsite $kc $below $grid] { lappend bad "$cell: $b" }
    }
    set fh [open [file join $reports summary.txt] w]
    puts $fh [expr {[llength $bad] ? [join $bad \n] : "[join $cells { }]: LEF matches the GDS and the kit's LEF forms"}]
    close $fh
    if {[llength $bad]} { gate::fail lefcheck [join $bad "; "] }
    gate::pass lefcheck "[llength $cells] cell(s): pins on their shapes, SIZE = prBoundary on the kit's [lindex $grid 0] um grid,\
        CLASS $class, SITE $site, SYMMETRY [dict get $kc symmetry,$class], and the forms of the kit's LEF\
        ([dict get $kc macros] macros read): header, FOREIGN <macro> [join [dict get $kc foreign] { }],\
        SHAPE by USE, ANTENNAMODEL [dict get $kc model], LAYER on antenna statements, cuts listed beside the\
        metal above them; the OBS cuts equal to the GDS cuts on every cut layer between the kit's routing layers\
        ([join [dict values $below] { }]), and each GDS routing layer above the lowest listed"
}

if {[info script] eq $::argv0} { lefcheck::main $argv }
