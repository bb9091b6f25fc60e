# Shared by the sign-off gates (flow/drc.tcl, lvs.tcl, portorder.tcl, uniqueness.tcl, lefcheck.tcl):
# the Python that carries the klayout module, the kit's paths, the list of cells and each cell's build
# products. Every proc fails the current gate (gate::fail) instead of returning something unusable.
#   signoff::python               $PYTHON_EXE (or python3 on PATH), checked to import klayout.db
#   signoff::kit                  $PDK_ROOT/ihp-sg13g2, checked to hold the KLayout decks and stdcells
#   signoff::kit_file REL         a file under the kit (must exist)
#   signoff::kit_layers           the layers of the kit's tech LEF in its order: {{NAME TYPE} ...}
#   signoff::kit_cuts_below       dict: each routing layer of the tech LEF but the lowest -> the cut
#                                 layer right below it (layout, lefcheck)
#   signoff::kit_gds_layer NAME   {LAYER DATATYPE} of a LEF layer in the kit's layer map (purpose VIA)
#   signoff::cells O              gate::cells: the -cell option (checked names) or every cell of the pins table
#   signoff::product O CELL EXT   build/cells/CELL/CELL.EXT (must exist and not be empty)
#   signoff::ports CELL           the spec's port order of CELL
#   signoff::pyrun SCRIPT ARGS    runs flow/SCRIPT with the Python; fails the gate on a non-zero exit
#   signoff::slurp PATH           a file's text; raises an error (for the caller to report) when missing
#   signoff::lef_tokens TEXT      a LEF text's words and ";" (comments dropped, a quoted string one word)
#   signoff::statement TOKS I     the statement at token I: {WORDS NEXT} (lef_macro, lefcheck::parse)
#   signoff::lef_macro PATH CELL  MACRO CELL of a LEF as a dict (pins in file order, their rectangles)
#   signoff::units VALUE DIGITS  a decimal number as a whole count of 10^-DIGITS, exactly (layout, lefcheck)
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]
namespace eval signoff {
    variable flow [file normalize [file dirname [info script]]]
    variable py ""
}

proc signoff::python {} {
    variable py
    if {$py ne ""} { return $py }
    set name [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set p [gate::require_tool $name]
    lassign [gate::run $p -c "import klayout.db"] code out
    if {$code != 0} { gate::fail $gate::current "$p cannot import klayout.db: [string range $out end-300 end]" }
    set py $p
    return $py
}

proc signoff::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { gate::fail $gate::current "PDK_ROOT is not set" }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach sub {libs.tech/klayout/tech libs.ref/sg13g2_stdcell} {
        if {![file isdirectory [file join $kit $sub]]} {
            gate::fail $gate::current "the kit ihp-sg13g2 is not at $kit (no $sub)"
        }
    }
    return $kit
}

proc signoff::kit_file {rel} {
    return [gate::require_file [file join [kit] $rel]]
}

# The layers of the kit's tech LEF (libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef) in its order, each
# {NAME TYPE}; fails the gate when it lists none.
proc signoff::kit_layers {} {
    if {[catch {slurp [kit_file libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]} text]} { gate::fail $gate::current $text }
    set layers {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> nm]} { set name $nm; set type ""; continue }
        if {$name eq ""} continue
        if {$type eq "" && [regexp {^\s*TYPE\s+(\S+)\s*;} $line -> type]} { lappend layers [list $name $type]; continue }
        if {[regexp "^\\s*END\\s+$name\\s*\$" $line]} { set name "" }
    }
    if {![llength $layers]} { gate::fail $gate::current "the kit's tech LEF lists no LAYER with a TYPE" }
    return $layers
}

# Each routing layer of the kit's tech LEF but the lowest -> the cut layer right below it, as a dict;
# fails the gate when such a routing layer has no cut layer right below it, or there is none.
proc signoff::kit_cuts_below {} {
    set order [kit_layers]
    set below {}
    set first 1
    for {set k 0} {$k < [llength $order]} {incr k} {
        lassign [lindex $order $k] name type
        if {$type ne "ROUTING"} continue
        if {$first} { set first 0; continue }
        lassign [lindex $order [expr {$k - 1}]] cut ctype
        if {$ctype ne "CUT"} { gate::fail $gate::current "the kit's tech LEF has no cut layer right below $name" }
        dict set below $name $cut
    }
    if {![dict size $below]} { gate::fail $gate::current "the kit's tech LEF shows no routing layer with a cut layer below it" }
    return $below
}

# The GDS layer and datatype of LEF layer NAME as the kit's layer map
# (libs.tech/klayout/tech/sg13g2.map) gives them for purpose VIA; fails the gate when it has none.
proc signoff::kit_gds_layer {name} {
    if {[catch {slurp [kit_file libs.tech/klayout/tech/sg13g2.map]} text]} { gate::fail $gate::current $text }
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 4 && [lindex $w 0] eq $name && "VIA" in [split [lindex $w 1] ,]} { return [lrange $w 2 3] }
    }
    gate::fail $gate::current "the kit's layer map has no VIA line for $name"
}

# The cells of the run: gate::cells (unknown -cell names stop the run, an empty pins table fails).
proc signoff::cells {o} { return [gate::cells $o] }

proc signoff::product {o cell ext} {
    return [gate::require_file [file join [dict get $o build] cells $cell $cell.$ext]]
}

proc signoff::ports {cell} {
    if {[catch {spec::value pins $cell ports} ports]} { gate::fail $gate::current $ports }
    if {![llength $ports]} { gate::fail $gate::current "spec: no ports for $cell" }
    return $ports
}

proc signoff::pyrun {script args} {
    variable flow
    lassign [gate::run [python] [file join $flow $script] {*}$args] code out
    if {$code != 0} { gate::fail $gate::current "$script exited $code: [string range $out end-600 end]" }
    return $out
}

# Text of a file; an error (for the caller to catch and report) when it is missing or empty.
proc signoff::slurp {path} {
    if {![file exists $path]} { error "missing file: $path" }
    if {[file size $path] == 0} { error "empty file: $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# The words of a LEF text and its ";" separators, comments dropped; a quoted string is one word.
proc signoff::lef_tokens {text} {
    regsub -all -line {#.*$} $text {} text
    return [regexp -all -inline {"[^"]*"|[^\s;]+|;} $text]
}

# The statement at token I of TOKS: {WORDS NEXT}, WORDS up to the ";" and NEXT the index after it; an
# error when the statement has no ";".
proc signoff::statement {toks i} {
    set w {}
    set n [llength $toks]
    while {$i < $n && [lindex $toks $i] ne ";"} { lappend w [lindex $toks $i]; incr i }
    if {$i >= $n} { error "a statement without ';': [lrange $w 0 5]" }
    return [list $w [expr {$i + 1}]]
}

# The MACRO CELL of a LEF file as a dict:
#   class site size {W H} origin {X Y} symmetry {..} pins {NAME ...} (file order)
#   pin,NAME {use U direction D rects {{LAYER x1 y1 x2 y2} ...} polygons N}
# Errors out when the macro is missing or a statement is cut short.
proc signoff::lef_macro {path cell} {
    set toks [lef_tokens [slurp $path]]
    set n [llength $toks]
    set i [lsearch -exact -start 0 $toks MACRO]
    while {$i >= 0 && [lindex $toks [expr {$i + 1}]] ne $cell} { set i [lsearch -exact -start [expr {$i + 1}] $toks MACRO] }
    if {$i < 0} { error "$path has no MACRO $cell" }
    set m [dict create pins {} symmetry {} class "" site "" size "" origin ""]
    set i [expr {$i + 2}]
    while 1 {
        if {$i >= $n} { error "$path: MACRO $cell has no END $cell" }
        set t [lindex $toks $i]
        switch -- $t {
            END {
                if {[lindex $toks [expr {$i + 1}]] ne $cell} { error "$path: unexpected END [lindex $toks [expr {$i + 1}]] in MACRO $cell" }
                break
            }
            PIN {
                set name [lindex $toks [expr {$i + 1}]]
                set p [dict create use "" direction "" rects {} polygons 0]
                incr i 2
                set layer ""
                while 1 {
                    if {$i >= $n} { error "$path: PIN $name has no END $name" }
                    set t [lindex $toks $i]
                    if {$t eq "END"} {
                        if {[lindex $toks [expr {$i + 1}]] eq $name} { incr i 2; break }
                        incr i; continue
                    }
                    if {$t eq "PORT"} { incr i; continue }
                    lassign [statement $toks $i] w i
                    switch -- [lindex $w 0] {
                        USE { dict set p use [lindex $w 1] }
                        DIRECTION { dict set p direction [lindex $w 1] }
                        LAYER { set layer [lindex $w 1] }
                        RECT {
                            set xy [lrange $w 1 end]
                            if {[lindex $xy 0] eq "MASK"} { set xy [lrange $xy 2 end] }
                            if {[llength $xy] != 4} { error "$path: PIN $name: RECT with [llength $xy] numbers" }
                            foreach v $xy { if {![string is double -strict $v]} { error "$path: PIN $name: RECT value '$v'" } }
                            dict lappend p rects [list $layer {*}$xy]
                        }
                        POLYGON { dict incr p polygons }
                    }
                }
                dict lappend m pins $name
                dict set m pin,$name $p
            }
            OBS {
                incr i
                while {$i < $n && [lindex $toks $i] ne "END"} { lassign [statement $toks $i] w i }
                incr i
            }
            default {
                lassign [statement $toks $i] w i
                switch -- [lindex $w 0] {
                    CLASS { dict set m class [lrange $w 1 end] }
                    SITE { dict set m site [lindex $w 1] }
                    SYMMETRY { dict set m symmetry [lrange $w 1 end] }
                    ORIGIN { dict set m origin [lrange $w 1 2] }
                    SIZE {
                        if {[llength $w] != 4 || [lindex $w 2] ne "BY"} { error "$path: SIZE statement '$w'" }
                        dict set m size [list [lindex $w 1] [lindex $w 3]]
                    }
                }
            }
        }
    }
    return $m
}

# The text of a decimal number as a whole count of 10^-DIGITS, exactly; an error when it is not a
# decimal number or has a digit finer than that (so it cannot lie on a grid of that resolution).
proc signoff::units {value digits} {
    if {![regexp {^([-+]?)([0-9]*)(?:\.([0-9]*))?$} $value -> sign int frac] || "$int$frac" eq ""} {
        error "'$value' is not a decimal number"
    }
    set frac [string trimright $frac 0]
    if {[string length $frac] > $digits} { error "$value is not on the grid (a digit finer than 10^-$digits)" }
    set s [string trimleft "$int$frac[string repeat 0 [expr {$digits - [string length $frac]}]]" 0]
    set n [expr {$s eq "" ? 0 : [scan $s %d]}]
    return [expr {$sign eq "-" ? -$n : $n}]
}
