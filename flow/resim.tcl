# Independent re-simulation (run by flow/views.tcl, gate views): re-measures each cell from its
# extracted netlist with benches and code of its own (bench/resim_*.sp; no code shared with
# flow/char.tcl, flow/charlib.tcl or flow/liberty.tcl) and compares every Liberty entry type with it:
#   delay       each timing group's cell_rise/cell_fall, with a real driver (the kit's sg13g2_buf_4) on
#               the input; the table is interpolated along index_1 at the slew the driver made, at two
#               index_2 loads; within the larger of resim_rel x table and resim_abs_ns
#   transition  rise_transition/fall_transition at the same points, same limits
#   sense       each group's timing_sense against the output edge seen in its state(s)
#   capacitance capacitance, rise/fall_capacitance and their ranges (min, max) against the charge a
#               linear ramp delivers in every state of the other inputs; within resim_capacitance_rel
#   leakage     every `when` group (each input state exactly once) and cell_leakage_power (their mean)
#               against -sum(V*I) over all of a copy's sources; within resim_leakage_rel
# A group with no `when` stands for every state of the other inputs that passes the pin through: its
# entries are compared with the greatest simulated figure over those states.
#   tclsh flow/resim.tcl ?-cell C? ?-corner C? ?-lib PATH? ?-netlist PATH? ?-build DIR? ?-report PATH?
#     -cell     a cell of the spec's pins table, or a kit cell of its kit_cells table (the ports of the
#               project cell it is set beside; flow/kitcompare.tcl judges the kit cell's figures so)
#     -lib      the Liberty to judge (default: the committed lib/etchmux_stdcell_<corner>.lib); needs -corner
#     -netlist  simulate this netlist (one cell only) instead of build/cells/C/C.pex.spice, or
#               build/kit/C/C.pex.spice for a kit cell
# Exit 0 when every figure lies within its limit; 1 otherwise or on any error (a figure not parsed, a
# group missing). Prints one line per comparison and "RESIM: pass|fail ...".
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] gate.tcl]

namespace eval resim {
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable load_indices {0 3}  ;# the index_2 entries each arc is driven into: rise and fall delays
                                 # differ most at light loads, transitions at heavier ones
    variable driver sg13g2_buf_4 ;# the kit cell that drives each input
    variable ramp_ns 0.05        ;# linear ramp into the driver, and on each pin for the capacitance
    variable rows {}             ;# comparison rows of the run
    variable bad 0
}

proc resim::slurp {p} {
    if {![file readable $p]} { error "cannot read $p" }
    set f [open $p]; set t [read $f]; close $f; return $t
}
proc resim::spit {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }

# ---- reading the Liberty: blocks found by brace counting, attributes by pattern ----

# Every block "HEAD { ... }" of TEXT whose head matches RE (anchored at the block's start); returns
# {head-match body ...} with the body inside the braces.
proc resim::blocks {text re} {
    set out {}
    set from 0
    while {[regexp -indices -start $from -- $re $text m]} {
        set open [string first "\{" $text [lindex $m 1]]
        if {$open < 0 || [string trim [string range $text [expr {[lindex $m 1] + 1}] [expr {$open - 1}]]] ne ""} {
            set from [expr {[lindex $m 1] + 1}]; continue
        }
        set depth 0; set close -1
        for {set k $open} {$k < [string length $text]} {incr k} {
            set ch [string index $text $k]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { set close $k; break } }
        }
        if {$close < 0} { error "Liberty block '[string range $text {*}$m]' is not closed" }
        lappend out [string range $text {*}$m] [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set from [expr {$close + 1}]
    }
    return $out
}

# The block bodies' own text, without nested blocks (so an attribute is read at its own level).
proc resim::own {body} {
    set out ""; set depth 0
    foreach ch [split $body ""] {
        if {$ch eq "\{"} { incr depth; continue }
        if {$ch eq "\}"} { incr depth -1; continue }
        if {!$depth} { append out $ch }
    }
    return $out
}

proc resim::attr {body name} {
    set hits [regexp -all -inline -- "(?:^|\[;\\s\])$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" [own $body]]
    if {[llength $hits] == 0} { return "" }
    if {[llength $hits] > 2} { error "attribute $name given [expr {[llength $hits] / 2}] times" }
    return [string trim [lindex $hits 1]]
}

proc resim::nums {s} {
    set out {}
    foreach w [split [string map {\" " " \\ " "} $s] ", \t\n"] {
        if {$w eq ""} continue
        if {![string is double -strict $w]} { error "'$w' is not a number" }
        lappend out $w
    }
    return $out
}

proc resim::complex_attr {body name} {
    if {![regexp -- "\\m$name\\s*\\((\[^)\]*)\\)" [own $body] -> inside]} { return "" }
    return $inside
}

# One cell of a Liberty file -> dict: leakage {when value}, cell_leakage, function, output, inputs
# {pin {capacitance .. rise_capacitance .. rise_range {lo hi} ...}}, timing {list of groups}.
proc resim::read_cell {path cell} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set cells [blocks $text "cell\\s*\\(\\s*\"?$cell\"?\\s*\\)"]
    if {[llength $cells] != 2} { error "$path: cell $cell found [expr {[llength $cells] / 2}] times" }
    set body [lindex $cells 1]
    set r [dict create leakage {} inputs {} timing {}]
    dict set r cell_leakage [attr $body cell_leakage_power]
    foreach {h b} [blocks $body {leakage_power\s*\(\s*\)}] {
        set w [string map {" " ""} [attr $b when]]
        if {[dict exists $r leakage $w]} { error "$path: leakage state $w given twice" }
        dict set r leakage $w [attr $b value]
    }
    foreach {h b} [blocks $body {pin\s*\(\s*"?\w+"?\s*\)}] {
        regexp {\(\s*"?(\w+)"?\s*\)} $h -> pin
        set dir [attr $b direction]
        if {$dir eq "output"} {
            dict set r output $pin
            dict set r function [attr $b function]
            foreach {th tb} [blocks $b {timing\s*\(\s*\)}] {
                set g [dict create related_pin [attr $tb related_pin] sense [attr $tb timing_sense] \
                    when [string map {" " ""} [attr $tb when]] tables {}]
                foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                    set tabs [blocks $tb "\\m$kind\\s*\\(\\s*\\w*\\s*\\)"]
                    if {[llength $tabs] != 2} { error "$path: timing group from [dict get $g related_pin] has [expr {[llength $tabs] / 2}] $kind tables" }
                    set tbody [lindex $tabs 1]
                    set i1 [nums [complex_attr $tbody index_1]]
                    set i2 [nums [complex_attr $tbody index_2]]
                    set vals [nums [complex_attr $tbody values]]
                    if {[llength $vals] != [llength $i1] * [llength $i2] || ![llength $vals]} { error "$path: $kind table from [dict get $g related_pin]: [llength $vals] values for [llength $i1]x[llength $i2]" }
                    dict set g tables $kind [dict create i1 $i1 i2 $i2 values $vals]
                }
                dict lappend r timing $g
            }
        } elseif {$dir eq "input"} {
            set p {}
            foreach a {capacitance rise_capacitance fall_capacitance} { dict set p $a [attr $b $a] }
            dict set p rise_range [nums [complex_attr $b rise_capacitance_range]]
            dict set p fall_range [nums [complex_attr $b fall_capacitance_range]]
            dict set r inputs $pin $p
        }
    }
    if {![dict exists $r output]} { error "$path: cell $cell has no output pin" }
    return $r
}

# The driver's subcircuit alone, from the kit's netlist, written to PATH. The kit's file defines every
# kit cell too, and ngspice takes the first of two subcircuits of one name without a word: a kit cell
# under test would be simulated from the kit's schematic instead of its extracted netlist.
proc resim::driver_netlist {cell path} {
    variable kit; variable driver
    if {$cell eq $driver} { error "$cell is the driver of the arcs: it cannot be judged with itself" }
    set src [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set text [slurp $src]
    if {![regexp -nocase -indices -line "^\\.subckt\\s+$driver\\s" $text at]} { error "$src has no .subckt $driver" }
    set end [string first "\n.ends" $text [lindex $at 0]]
    if {$end < 0} { error "$src: .subckt $driver has no .ends" }
    set end [string first "\n" $text [expr {$end + 1}]]
    set sub [string range $text [lindex $at 0] [expr {$end < 0 ? "end" : $end - 1}]]
    spit $path "* $driver, from [file tail $src] (flow/resim.tcl)\n$sub\n"
    return $path
}

# The spec's ports of CELL: a project cell's (table pins), or a kit cell's (table kit_cells), which
# are those of the project cell it is set beside; the netlist's own ports are checked against them.
proc resim::spec_ports {cell} {
    foreach r [spec::table pins] { if {[dict get $r cell] eq $cell} { return [dict get $r ports] } }
    foreach r [spec::table kit_cells] {
        if {[dict get $r kit_cell] eq $cell} { return [dict get [spec::row pins [dict get $r beside]] ports] }
    }
    error "cell '$cell' is in neither the spec's pins table nor its kit_cells table"
}
proc resim::is_kit {cell} {
    set project [lmap r [spec::table pins] {dict get $r cell}]
    set kit [lmap r [spec::table kit_cells] {dict get $r kit_cell}]
    return [expr {$cell ni $project && $cell in $kit}]
}

# Linear interpolation of a table along index_1 at SLEW, in column J of index_2.
proc resim::lookup {table slew j} {
    set i1 [dict get $table i1]; set n2 [llength [dict get $table i2]]
    set v [dict get $table values]
    set k 0
    while {$k < [llength $i1] - 2 && $slew > [lindex $i1 [expr {$k + 1}]]} { incr k }
    set x0 [lindex $i1 $k]; set x1 [lindex $i1 [expr {$k + 1}]]
    set y0 [lindex $v [expr {$k * $n2 + $j}]]; set y1 [lindex $v [expr {($k + 1) * $n2 + $j}]]
    return [expr {$y0 + ($y1 - $y0) * ($slew - $x0) / ($x1 - $x0)}]
}

# The instance's nodes: the netlist's port ORDER through MAP {port node}.
proc resim::node_list {order map} { return [join [lmap p $order {dict get $map $p}]] }

# ---- the function, and states ----

proc resim::value_of {func state} {
    set e [string map {* " && " + " || "} $func]
    dict for {p v} $state { regsub -all "\\m$p\\M" $e $v e }
    return [expr "($e) ? 1 : 0"]
}

proc resim::all_states {pins} {
    set out {}
    for {set k 0} {$k < (1 << [llength $pins])} {incr k} {
        set s {}
        for {set i 0} {$i < [llength $pins]} {incr i} { dict set s [lindex $pins $i] [expr {($k >> $i) & 1}] }
        lappend out $s
    }
    return $out
}

proc resim::state_word {state} {
    return [join [lmap {p v} $state {expr {$v ? $p : "!$p"}}] &]
}

# ---- ngspice ----

# Runs each deck {name deck} in its own folder under DIR, up to N at once; returns {name logtext}.
proc resim::ngspice {decks dir n} {
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "tool 'ngspice' is not on PATH" }
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set init "[slurp [file join $resim::kit libs.tech ngspice .spiceinit]]\nset num_threads=1\n"
    set logs {}
    set here [pwd]
    for {set s 0} {$s < [llength $decks]} {incr s [expr {2 * $n}]} {
        set open {}
        foreach {name deck} [lrange $decks $s [expr {$s + 2 * $n - 1}]] {
            set d [file join $dir $name]
            file delete -force $d; file mkdir $d
            spit [file join $d .spiceinit] $init
            spit [file join $d $name.sp] $deck
            cd $d
            set ch [open |[list {*}$exe -b $name.sp -o $name.log 2>@1] r]
            cd $here
            lappend open $name $ch $d
        }
        foreach {name ch d} $open {
            set out [read $ch]
            if {[catch {close $ch} msg]} { error "ngspice failed on $d/$name.sp: $msg $out" }
            dict set logs $name [slurp [file join $d $name.log]]
        }
    }
    return $logs
}

# Values of NAMES ("name = number" lines); a missing or failed one is an error.
proc resim::values {log names what} {
    set got {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+.0-9eE]+)(\s|$)} $line -> n v] && [string is double -strict $v]} { dict set got [string tolower $n] $v }
    }
    foreach n $names { if {![dict exists $got $n]} { error "$what: no value for $n (see its ngspice log)" } }
    return $got
}

proc resim::fill {name map} {
    set t [slurp [file join $gate::root bench $name]]
    set m {}
    dict for {k v} $map { lappend m "{{$k}}" $v }
    set t [string map $m $t]
    if {[regexp {\{\{\w+\}\}} $t left]} { error "bench $name: $left left" }
    return $t
}

# ---- one cell at one corner ----

proc resim::cell {cell corner lib netlist rundir jobs} {
    variable kit; variable load_indices; variable ramp_ns; variable driver
    set crow [spec::row corners $corner]
    set vs [dict get $crow supply_v]
    set base [dict create MODELS [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        SECTION [dict get $crow model_section] TEMP [dict get $crow temp_c] SUPPLY $vs NETLIST $netlist \
        KIT_SPICE [driver_netlist $cell [file join $rundir driver.spice]]]
    set L [read_cell $lib $cell]
    set ports [spec_ports $cell]
    # The netlist's own port order.
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" [slurp $netlist] -> sub]} { error "$netlist has no .subckt $cell" }
    set order [lsearch -all -inline -not -glob $sub *=*]
    if {[lsort $order] ne [lsort $ports]} { error "$netlist: ports '$order', the spec has '$ports'" }
    set out [dict get $L output]
    set ins [lsearch -all -inline -not -regexp $ports "^(VDD|VSS|$out)\$"]
    set func [dict get $L function]

    # Leakage: every state, every pin of a copy on its own source.
    set copies ""; set prints ""; set names {}
    set states [all_states $ins]
    set k 0
    foreach s $states {
        set m [dict create VDD p$k VSS 0 $out q$k]
        append copies "vp$k p$k 0 $vs\n"
        foreach p $ins {
            dict set m $p i${k}_$p
            append copies "vi${k}_$p i${k}_$p 0 [expr {[dict get $s $p] ? $vs : 0}]\n"
        }
        append copies "xc$k [node_list $order $m] $cell\n"
        set terms [list "$vs*i(vp$k)"]
        foreach p $ins { if {[dict get $s $p]} { lappend terms "$vs*i(vi${k}_$p)" } }
        append prints "let pw$k = -([join $terms { + }])\nprint pw$k\n"
        lappend names pw$k
        incr k
    }
    set decks [list leakage [fill resim_leakage.sp [dict merge $base [dict create COPIES $copies PRINTS $prints]]]]

    # Capacitance: each pin in each state of the others; rise over the first half, fall over the second.
    set half 1.5
    set copies ""; set cap_names {}; set cap_map {}
    set k 0
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        foreach s [all_states $others] {
            set m [dict create VDD vdd VSS 0 $out c$k $pin d$k]
            dict for {p v} $s { dict set m $p [expr {$v ? "vdd" : 0}] }
            append copies "vd$k d$k 0 pwl(0 0 0.2n 0 [expr {0.2 + $ramp_ns}]n $vs ${half}n $vs [expr {$half + $ramp_ns}]n 0)\n"
            append copies "xc$k [node_list $order $m] $cell\ncl$k c$k 0 1f\n"
            append copies ".meas tran qr$k integ i(vd$k) from=0.1n to=${half}n\n.meas tran qf$k integ i(vd$k) from=${half}n to=[expr {2 * $half}]n\n"
            lappend cap_names qr$k qf$k
            lappend cap_map $k $pin [state_word $s]
            incr k
        }
    }
    lappend decks capacitance [fill resim_capacitance.sp [dict merge $base [dict create COPIES $copies T_END [expr {2 * $half + 0.1}]n]]]

    # Arcs: every state of the other inputs in which the pin passes through, for every input pin,
    # into each load.
    set i2 [dict get [lindex [dict get $L timing] 0] tables cell_rise i2]
    set tf 2.0
    set copies ""; set arc_names {}; set arc_map {}
    set k 0
    foreach pin $ins {
        set others [lsearch -all -inline -not -exact $ins $pin]
        foreach s [all_states $others] {
          if {[value_of $func [dict merge $s [list $pin 0]]] == [value_of $func [dict merge $s [list $pin 1]]]} continue
          foreach j $load_indices {
            set c [lindex $i2 $j]
            if {$c eq ""} { error "$lib: index_2 has no entry $j" }
            set m [dict create VDD vdd VSS 0 $out y$k $pin a$k]
            dict for {p v} $s { dict set m $p [expr {$v ? "vdd" : 0}] }
            append copies "xb$k a$k ramp vdd 0 $driver\nxc$k [node_list $order $m] $cell\ncy$k y$k 0 ${c}p\n"
            set h [expr {$vs / 2.0}]; set lo [expr {0.2 * $vs}]; set hi [expr {0.8 * $vs}]
            append copies ".meas tran sa$k trig v(a$k) val=$lo rise=1 targ v(a$k) val=$hi rise=1\n"
            append copies ".meas tran sb$k trig v(a$k) val=$hi fall=1 targ v(a$k) val=$lo fall=1\n"
            append copies ".meas tran da$k trig v(a$k) val=$h rise=1 targ v(y$k) val=$h cross=1\n"
            append copies ".meas tran db$k trig v(a$k) val=$h fall=1 targ v(y$k) val=$h cross=2\n"
            append copies ".meas tran ta$k trig v(y$k) val=$lo cross=1 targ v(y$k) val=$hi cross=1\n"
            append copies ".meas tran tb$k trig v(y$k) val=$lo cross=2 targ v(y$k) val=$hi cross=2\n"
            append copies ".meas tran ya$k find v(y$k) at=0.15n\n.meas tran yb$k find v(y$k) at=[expr {$tf - 0.05}]n\n"
            foreach x {sa sb da db ta tb ya yb} { lappend arc_names $x$k }
            lappend arc_map $k $pin $s $j
            incr k
          }
        }
    }
    lappend decks arcs [fill resim_arc.sp [dict merge $base [dict create COPIES $copies T_FALL ${tf}n \
        T_FALL_END [expr {$tf + $ramp_ns}]n T_END [expr {2 * $tf}]n]]]

    set logs [ngspice $decks $rundir $jobs]

    # ---- compare ----
    set tag "$cell $corner"
    set lk [values [dict get $logs leakage] $names "$tag leakage"]
    set sum 0.0
    set k 0
    set seen {}
    foreach s $states {
        set w [state_word $s]
        set sim [expr {[dict get $lk pw$k] * 1e12}]
        set sum [expr {$sum + $sim}]
        set libv [lib_leakage $L $w $ins]
        lappend seen $libv
        check "$tag leakage when $w (pW)" $libv $sim leakage
        incr k
    }
    if {[dict size [dict get $L leakage]] != [llength $states]} {
        fail_row "$tag leakage: the Liberty has [dict size [dict get $L leakage]] when groups, the cell has [llength $states] states"
    }
    check "$tag cell_leakage_power (pW, mean of the states)" [dict get $L cell_leakage] [expr {$sum / [llength $states]}] leakage

    set q [values [dict get $logs capacitance] $cap_names "$tag capacitance"]
    set per {}
    foreach {k pin w} $cap_map {
        dict lappend per $pin,rise [expr {-[dict get $q qr$k] / $vs * 1e12}]
        dict lappend per $pin,fall [expr {[dict get $q qf$k] / $vs * 1e12}]
    }
    foreach pin $ins {
        if {![dict exists $L inputs $pin]} { fail_row "$tag: the Liberty has no input pin $pin"; continue }
        set lp [dict get $L inputs $pin]
        set means {}
        foreach e {rise fall} {
            set vals [dict get $per $pin,$e]
            lassign [least_greatest $vals] lo hi
            set mean [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
            lappend means $mean
            check "$tag $pin ${e}_capacitance (pF, mean of the states)" [dict get $lp ${e}_capacitance] $mean capacitance
            set range [dict get $lp ${e}_range]
            if {[llength $range] != 2} { fail_row "$tag $pin ${e}_capacitance_range: not two numbers ('$range')"; continue }
            if {[lindex $range 0] > [lindex $range 1]} { fail_row "$tag $pin ${e}_capacitance_range ($range): its first number, the least, is above its second" }
            check "$tag $pin ${e}_capacitance_range least (pF)" [lindex $range 0] $lo capacitance
            check "$tag $pin ${e}_capacitance_range greatest (pF)" [lindex $range 1] $hi capacitance
        }
        check "$tag $pin capacitance (pF, mean of rise and fall)" [dict get $lp capacitance] [expr {([lindex $means 0] + [lindex $means 1]) / 2.0}] capacitance
    }

    set a [values [dict get $logs arcs] $arc_names "$tag arcs"]
    # Per copy: sense, and figures by output edge.
    set sims {}
    foreach {k pin s j} $arc_map {
        set y0 [dict get $a ya$k]; set y1 [dict get $a yb$k]
        if {$y0 < 0.2 * $vs && $y1 > 0.8 * $vs} { set sense positive_unate } elseif {$y0 > 0.8 * $vs && $y1 < 0.2 * $vs} { set sense negative_unate } else {
            fail_row "$tag $pin state [state_word $s]: the output sat at $y0 V and $y1 V, not at the rails"; continue
        }
        set up [expr {$sense eq "positive_unate" ? "a" : "b"}]
        set dn [expr {$sense eq "positive_unate" ? "b" : "a"}]
        lappend sims [dict create pin $pin load $j state $s word [state_word $s] sense $sense \
            in_slew_for_rise [expr {[dict get $a s$up$k] * 1e9}] in_slew_for_fall [expr {[dict get $a s$dn$k] * 1e9}] \
            cell_rise [expr {[dict get $a d$up$k] * 1e9}] cell_fall [expr {[dict get $a d$dn$k] * 1e9}] \
            rise_transition [expr {abs([dict get $a t$up$k]) * 1e9}] fall_transition [expr {abs([dict get $a t$dn$k]) * 1e9}]]
    }
    foreach g [dict get $L timing] {
      foreach j $load_indices {
        set pin [dict get $g related_pin]
        set when [dict get $g when]
        # The simulated states this group stands for.
        set mine {}
        foreach x $sims {
            if {[dict get $x pin] ne $pin || [dict get $x load] != $j} continue
            if {$when ne "" && [string map {( "" ) "" * & " " ""} $when] ne [dict get $x word]} continue
            lappend mine $x
        }
        set label "$tag $pin -> $out [dict get $g sense][expr {$when eq "" ? "" : " when $when"}], load index_2\[$j\] [lindex $i2 $j] pF"
        if {![llength $mine]} { fail_row "$label: no simulated state passes $pin through (when '$when')"; continue }
        set senses [lsort -unique [lmap x $mine {dict get $x sense}]]
        set want [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        if {[dict get $g sense] ne $want} { fail_row "$label: timing_sense [dict get $g sense], the simulation shows $want" } else { pass_row "$label: timing_sense as simulated ($want)" }
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set slew_key [expr {[string match *rise* $kind] ? "in_slew_for_rise" : "in_slew_for_fall"}]
            # The greatest simulated figure, and the table at that state's input slew.
            set x [greatest_of $mine $kind]
            set at [dict get $x $slew_key]
            check "$label $kind (ns) at [format %.4g $at] ns slew" [lookup [dict get $g tables $kind] $at $j] [dict get $x $kind] time
        }
      }
    }
}

# {least greatest} of a list of numbers.
proc resim::least_greatest {vals} {
    if {![llength $vals]} { error "least_greatest: no values" }
    set s [lsort -real $vals]
    return [list [lindex $s 0] [lindex $s end]]
}

# The item (a dict) of ITEMS whose KEY is greatest (the first such one).
proc resim::greatest_of {items key} {
    set best ""
    foreach x $items { if {$best eq "" || [dict get $x $key] > [dict get $best $key]} { set best $x } }
    if {$best eq ""} { error "greatest_of: no items" }
    return $best
}

proc resim::lib_leakage {L w ins} {
    # The `when` of a state, in any order of its terms.
    set want [lsort [split $w &]]
    foreach {lw v} [dict get $L leakage] { if {[lsort [split $lw &]] eq $want} { return $v } }
    fail_row "leakage state $w: no `when` group in the Liberty"
    return ""
}

# ---- judging ----

proc resim::limit_of {kind table} {
    switch $kind {
        time        { return [expr {max([spec::limit resim_rel] * abs($table), [spec::limit resim_abs_ns])}] }
        capacitance { return [expr {[spec::limit resim_capacitance_rel] * abs($table)}] }
        leakage     { return [expr {[spec::limit resim_leakage_rel] * abs($table)}] }
    }
    error "no limit kind $kind"
}

proc resim::check {label table sim kind} {
    if {$table eq "" || ![string is double -strict $table]} { fail_row "$label: the Liberty has no number ('$table')"; return }
    set lim [limit_of $kind $table]
    set diff [expr {$sim - $table}]
    set line [format "%s: liberty %.6g sim %.6g diff %+.3g limit %.3g" $label $table $sim $diff $lim]
    if {abs($diff) <= $lim} { pass_row $line } else { fail_row $line }
}
proc resim::pass_row {line} { variable rows; lappend rows "ok   $line" }
proc resim::fail_row {line} { variable rows; variable bad; incr bad; lappend rows "FAIL $line" }

proc resim::main {argv} {
    variable rows; variable bad
    set o [gate::opts $argv]
    set build [dict get $o build]
    set root [dict get $o root]
    set cells [expr {[dict get $o cell] ne "" ? [list [dict get $o cell]] : [lmap r [spec::table pins] {dict get $r cell}]}]
    set corners [expr {[dict exists $o corner] ? [list [dict get $o corner]] : [lmap r [spec::table corners] {dict get $r corner}]}]
    if {[dict exists $o lib] && [llength $corners] != 1} { error "-lib needs -corner" }
    if {[dict exists $o netlist] && [llength $cells] != 1} { error "-netlist needs -cell" }
    set jobs [expr {[dict exists $o jobs] ? [dict get $o jobs] : 3}]
    foreach corner $corners {
        set r [spec::row corners $corner]
        set suffix [format "%s_%sV_%sC" $corner [string map {. p} [format %.2f [dict get $r supply_v]]] \
            [string map {- m} [dict get $r temp_c]]]
        set lib [expr {[dict exists $o lib] ? [file normalize [dict get $o lib]] : [file join $root lib etchmux_stdcell_$suffix.lib]}]
        foreach cell $cells {
            set kind [expr {[is_kit $cell] ? "kit" : "cell"}]
            set nl [expr {[dict exists $o netlist] ? [file normalize [dict get $o netlist]] : [file join $build [expr {$kind eq "kit" ? "kit" : "cells"}] $cell $cell.pex.spice]}]
            if {![file exists $nl]} { error "no extracted netlist $nl (run tclsh flow/pex.tcl -$kind $cell)" }
            cell $cell $corner $lib $nl [file join $build resim $cell $corner] $jobs
        }
    }
    return [expr {$bad == 0}]
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {resim::main $::argv} ok]
    set o [gate::opts $::argv]
    set report [expr {[dict exists $o report] ? [dict get $o report] : [file join [dict get $o build] reports views resim.txt]}]
    set text [join $resim::rows \n]
    if {$code} {
        append text "\nERROR $ok"
        set verdict "RESIM: fail (error: $ok)"
    } elseif {$ok} {
        set verdict "RESIM: pass, [llength $resim::rows] comparisons within their limits"
    } else {
        set verdict "RESIM: fail, $resim::bad of [llength $resim::rows] comparisons outside their limits"
    }
    resim::spit $report "$text\n$verdict\n"
    puts $text
    puts $verdict
    exit [expr {($code || !$ok) ? 1 : 0}]
}
