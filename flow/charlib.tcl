# Characterization library (flow/char.tcl runs it): ngspice decks from the bench/char_*.sp templates,
# a pool of one-thread ngspice processes, parsing of every measured figure, and the results file that
# flow/liberty.tcl and flow/kitcompare.tcl read. The measurement thresholds come from the spec's liberty
# table and the two checks on each run's own stimulus from its limits table (char::check_input_slew,
# char::check_settled); no other number here judges anything.
#
#   char::cell_info CELL          ports, inputs, output, function, three_state, kind (spec::cell_row:
#                                 project cells of the spec table pins; kit cells of its kit_cells table,
#                                 with the ports and three_state of the cells they are beside)
#   char::leakage_states INFO / char::arcs_of INFO PIN / char::three_state_arcs INFO   the leakage
#                                 states (a three-state cell's name the output), the combinational arcs
#                                 (a three-state cell's: enabled states only) and the enable and
#                                 disable arcs of a three-state cell (bench/char_enable.sp,
#                                 bench/char_disable.sp; char::disable_time: the spec's release_frac)
#   char::netlist CELL KIND BUILD ?P?  the netlist to characterize: the extracted one (BUILD/cells/C/C.pex.spice,
#                                 BUILD/kit/K/K.pex.spice) or P when given; an error when missing
#   char::driver_shapes CORNERS DIR N   the driver-shaped input edge of each corner (bench/char_shape.sp)
#   char::thresholds              the spec's delay and slew thresholds as fractions of the supply
#   char::plan CELL CORNER NETLIST SHAPE DIR   every deck of one cell at one corner; char::plan_jobs
#                                 gives them to char::run_pool (N one-thread ngspice processes at once,
#                                 an optional command called as each deck ends); char::collect PLAN LOGS
#                                 reads every figure (any missing one: an error)
#   char::check_input_slew, char::check_settled   the limits char_input_slew_rel, char_settled_frac
#   char::expected_entries INFO / char::entries_of RESULTS / char::compare_entries   the set of entries
#                                 a cell's results must hold (every leakage state, the capacitance of every
#                                 input, every arc with its `when` state, a three-state cell's enable and
#                                 disable entries) and the set they do hold
#   char::write_results / char::read_results   build/char/CELL/CORNER/results.tcl
#   char::min_mean_max LIST       {min .. mean .. max ..}; char::table_max TABLES: entry-wise greatest
#   char::leakage_summary DICT    min, mean and max over the states, with the states that give them
# The results of a three-state cell also hold `three_state` (the input; "" for the others) and
# `three_state_arcs`: per arc of char::three_state_arcs {kind pin sense state when value tables}, the
# tables of char::three_state_kinds (ns; a disable figure in every index_2 column); the Liberty writer
# takes each table's greatest over the arcs that give it. Its leakage is keyed by the `when` text that
# names the output.
namespace eval char {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit_ref [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    # Stimulus and window settings (the step settings live in the bench templates).
    variable cap_slew_index 1      ;# input capacitance: edge of index_1[1]
    variable cap_load_index 0      ;# ... with the output at index_2[0]
    variable settle_base_ns 0.5    ;# time after an input's delay-threshold point for every output to
    variable settle_ns_per_pf 20   ;# settle: base + slew + this * largest load (checked: char::check_settled)
    variable tail_ns_per_pf 40     ;# after a run's last edge: base + slew + this * largest load (checked
                                   ;# too): etchmux_einv_1's output rising through its two stacked pmos
                                   ;# into 0.3 pF at the slow corner needed a longer tail than the window
                                   ;# between edges to settle within char_settled_frac
    variable t_first_edge_ns 0.05
}
source [file join $char::root flow spec.tcl]

proc char::read_text {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}
proc char::write_text {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# ---- corners, cells, states ----

proc char::corner_info {corner} {
    set r [spec::row corners $corner]
    set supply [dict get $r supply_v]
    set temp [dict get $r temp_c]
    foreach v [list $supply $temp] {
        if {![string is double -strict $v]} { error "spec corners row $corner: '$v' is not a number" }
    }
    return [dict create corner $corner section [dict get $r model_section] supply $supply temp $temp \
        kit_liberty [dict get $r kit_liberty] suffix [corner_suffix $corner $supply $temp]]
}

# typ, 1.20, 25 -> typ_1p20V_25C (the kit's Liberty naming); -40 C -> m40C
proc char::corner_suffix {corner supply temp} {
    set v [string map {. p} [format %.2f $supply]]
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return "${corner}_${v}V_${t}C"
}

# Pins, function and three_state input of a project cell (table pins) or a kit cell (table kit_cells),
# both read by spec::cell_row and spec::cell_function: a kit cell takes the ports and three_state of the
# cells it is set beside, and its own function when its kit_cells row names one (sg13g2_ebufn_2 is Z = A
# beside etchmux_einv_2); its ports in the kit's CDL must be theirs. three_state is "" for an output that
# always drives.
proc char::cell_info {cell} {
    variable kit_ref
    set row [spec::cell_row $cell]
    set kind [dict get $row kind]
    set ports [dict get $row ports]
    if {$kind eq "kit"} {
        set kit_ports [subckt_ports [file join $kit_ref cdl sg13g2_stdcell.cdl] $cell]
        if {$kit_ports ne $ports} {
            error "kit cell $cell has ports '$kit_ports' in the kit's CDL, the cells it is set beside (spec table kit_cells) have '$ports'"
        }
    }
    set f [spec::cell_function $cell]
    set drive 1
    regexp {_(\d+)$} $cell -> drive
    return [dict create cell $cell kind $kind ports $ports inputs [dict get $f inputs] output [dict get $f output] \
        function [dict get $row function] expr [dict get $f expr] drive $drive three_state [dict get $f three_state]]
}

# The function's value (0 or 1) for a state {pin value ...}.
proc char::eval_function {info state} {
    set e [dict get $info expr]
    foreach p [lsort -decreasing [dict get $info inputs]] {
        regsub -all "\\m$p\\M" $e [dict get $state $p] e
    }
    return [expr "(($e) ? 1 : 0)"]
}

# Every state of PINS, first pin least significant (the kit's order of `when` groups).
proc char::states {pins} {
    set out {}
    set n [llength $pins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s {}
        set i 0
        foreach p $pins { dict set s $p [expr {($k >> $i) & 1}]; incr i }
        lappend out $s
    }
    return $out
}

# Liberty `when` text of a state: !A0&A1&!S
proc char::when_text {state} {
    set parts {}
    dict for {p v} $state { lappend parts [expr {$v ? $p : "!$p"}] }
    return [join $parts &]
}

# The arcs of an input pin: every state of the other inputs in which the output follows the pin, with
# the sense (positive_unate: the output rises when the pin rises). A three-state cell's enable input has
# none (its arcs are char::three_state_arcs), and the other inputs' arcs are those of the enabled states
# only (the enable at 0).
proc char::arcs_of {info pin} {
    set ts [dict get $info three_state]
    if {$pin eq $ts} { return {} }
    set others [lsearch -all -inline -not -exact [dict get $info inputs] $pin]
    set out {}
    foreach s [states $others] {
        if {$ts ne "" && [dict get $s $ts]} continue
        set lo [eval_function $info [dict merge $s [list $pin 0]]]
        set hi [eval_function $info [dict merge $s [list $pin 1]]]
        if {$lo == $hi} continue
        lappend out [dict create pin $pin state $s when [when_text $s] \
            sense [expr {$hi ? "positive_unate" : "negative_unate"}]]
    }
    return $out
}

# The leakage states of a cell, each {state S bus B when W}: for an output that always drives, every
# state of the inputs (B ""); for a three-state cell (spec table liberty, leakage_three_state), each
# enabled state once, the output driven (B "") and named with the function's value, and each disabled
# state twice, the output held by the bus at 0 and then at 1 (B 0, B 1). W names the inputs in port
# order, then the output of a three-state cell: !A&!TE_B&Z. Inputs: first pin least significant.
proc char::leakage_states {info} {
    set ts [dict get $info three_state]
    set o [dict get $info output]
    set out {}
    foreach s [states [dict get $info inputs]] {
        if {$ts eq ""} {
            lappend out [dict create state $s bus "" when [when_text $s]]
        } elseif {![dict get $s $ts]} {
            lappend out [dict create state $s bus "" when [when_text [dict merge $s [list $o [eval_function $info $s]]]]]
        } else {
            foreach z {0 1} { lappend out [dict create state $s bus $z when [when_text [dict merge $s [list $o $z]]]] }
        }
    }
    return $out
}

# The enable and disable arcs of a three-state cell (spec section "Three-state timing"; none for an output
# that always drives): for each state of the other inputs, one enable arc (the enable input falls from 1,
# off, to 0: the output, floating at the opposite rail, goes to the value V the function gives) and one
# disable arc (the enable input rises: the output, driven to V, lets go of the bus). Each
# {kind enable|disable pin TS sense S state ST when W value V}: enable negative_unate, disable
# positive_unate (the three_state input turns the output off at 1).
proc char::three_state_arcs {info} {
    set ts [dict get $info three_state]
    if {$ts eq ""} { return {} }
    set others [lsearch -all -inline -not -exact [dict get $info inputs] $ts]
    set out {}
    foreach {kind sense} {enable negative_unate disable positive_unate} {
        foreach s [states $others] {
            lappend out [dict create kind $kind pin $ts sense $sense state $s when [when_text $s] \
                value [eval_function $info [dict merge $s [list $ts 0]]]]
        }
    }
    return $out
}

# The tables one three-state arc gives (spec table liberty, three_state_arcs): an enable arc to 1 the
# cell_rise and rise_transition of its three_state_enable group, to 0 cell_fall and fall_transition; a
# disable arc from 1 (1->Z) the cell_fall of its three_state_disable group, from 0 (0->Z) cell_rise.
proc char::three_state_kinds {kind value} {
    if {$kind eq "enable"} { return [expr {$value ? {cell_rise rise_transition} : {cell_fall fall_transition}}] }
    if {$kind eq "disable"} { return [expr {$value ? {cell_fall} : {cell_rise}}] }
    error "three-state arc kind '$kind' is neither enable nor disable"
}

# ---- netlists ----

proc char::netlist {cell kind build {given ""}} {
    if {$given ne ""} {
        set path [file normalize $given]
        set source given
    } elseif {$kind eq "kit"} {
        set path [file join $build kit $cell $cell.pex.spice]
        set source extracted
    } else {
        set path [file join $build cells $cell $cell.pex.spice]
        set source extracted
    }
    if {![file exists $path] || [file size $path] == 0} {
        set how [expr {$kind eq "kit" ? "tclsh flow/pex.tcl -kit $cell" : "make pex"}]
        error "no extracted netlist for $cell: $path is missing or empty (run $how first)"
    }
    return [dict create path $path source $source md5 [file_md5 $path]]
}

proc char::file_md5 {path} {
    package require md5
    return [string tolower [md5::md5 -hex -file $path]]
}

# The port list of .subckt CELL in a netlist (continuation lines joined).
proc char::subckt_ports {path cell} {
    set text [string map {"\n+" " "} [read_text $path]]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach w $rest { if {[string first = $w] < 0} { lappend ports $w } }
            return $ports
        }
    }
    error "$path has no .subckt $cell"
}

# The instance's node list: ports in the netlist's order, mapped through NODES {port node}.
proc char::port_nodes {ports nodes} {
    set out {}
    foreach p $ports {
        set hit ""
        dict for {k v} $nodes { if {[string equal -nocase $k $p]} { set hit $v } }
        if {$hit eq ""} { error "port $p of the netlist is not a port of the spec's cell" }
        lappend out $hit
    }
    return [join $out]
}

# ---- bench templates ----

# Fills bench/NAME: @KEY@ from GLOBALS; lines between "*@REPEAT@" and "*@END@" once per dict of COPIES
# (copy keys first). A placeholder left over is an error.
proc char::fill_template {name globals copies} {
    variable root
    set text [read_text [file join $root bench $name]]
    set out {}
    set block {}; set in_block 0
    set gmap {}
    dict for {k v} $globals { lappend gmap @$k@ $v }
    foreach line [split $text \n] {
        if {[string trim $line] eq "*@REPEAT@"} { set in_block 1; set block {}; continue }
        if {[string trim $line] eq "*@END@"} {
            set in_block 0
            foreach c $copies {
                set cmap {}
                dict for {k v} $c { lappend cmap @$k@ $v }
                foreach b $block { lappend out [string map $gmap [string map $cmap $b]] }
            }
            continue
        }
        if {$in_block} { lappend block $line } else { lappend out [string map $gmap $line] }
    }
    set deck [join $out \n]
    if {[regexp {@[A-Z0-9_]+@} $deck left]} { error "bench $name: placeholder $left not filled" }
    return $deck
}

# The spec's liberty table's thresholds as fractions of the supply: {delay F slew_lower F slew_upper F}
# (delay_threshold_pct, slew_lower_pct, slew_upper_pct). The benches measure at exactly these, as the
# Liberty header states them; a missing, non-numeric or out-of-order value is an error.
proc char::thresholds {} {
    set out {}
    foreach {k row} {delay delay_threshold_pct slew_lower slew_lower_pct slew_upper slew_upper_pct} {
        set pct [spec::value liberty $row]
        if {![string is double -strict $pct] || $pct <= 0 || $pct >= 100} {
            error "spec liberty $row: '$pct' is not a percentage between 0 and 100"
        }
        dict set out $k [expr {$pct / 100.0}]
    }
    if {!([dict get $out slew_lower] < [dict get $out delay] && [dict get $out delay] < [dict get $out slew_upper])} {
        error "spec liberty: slew_lower_pct < delay_threshold_pct < slew_upper_pct does not hold"
    }
    return $out
}

proc char::deck_globals {ci cell netlist} {
    variable models
    set v [dict get $ci supply]
    set th [thresholds]
    return [dict create MODELS $models SECTION [dict get $ci section] TEMP [dict get $ci temp] \
        SUPPLY $v NETLIST [dict get $netlist path] CELL $cell \
        V_SLEW_LOWER [expr {[dict get $th slew_lower] * $v}] V_DELAY [expr {[dict get $th delay] * $v}] \
        V_SLEW_UPPER [expr {[dict get $th slew_upper] * $v}]]
}

# ---- the driver-shaped edge ----

# Normalised driver edges {rise {tn vn ...} fall {tn vn ...}}: tn in units of the edge's own slew (the
# time from the spec's slew_lower to its slew_upper threshold) from its delay-threshold point, vn the
# fraction of the way from the start rail to the end rail. The sampled levels always include the three
# thresholds.
proc char::shape_levels {} {
    set l {0.001 0.002 0.005 0.01 0.02 0.05}
    for {set k 2} {$k <= 18} {incr k} { lappend l [expr {$k * 0.05}] }
    return [lsort -real -unique [concat $l {0.95 0.98 0.99 0.995 0.998 0.999} [dict values [thresholds]]]]
}

# Times at which a rising waveform {t u ...} first reaches each level, normalised.
proc char::normalise_edge {wave what} {
    set levels [shape_levels]
    set times {}
    set li 0
    set pt ""; set pu ""
    foreach {t u} $wave {
        while {$li < [llength $levels] && $pt ne "" && $u >= [lindex $levels $li] && $pu < [lindex $levels $li]} {
            set L [lindex $levels $li]
            lappend times [expr {$pt + ($t - $pt) * ($L - $pu) / ($u - $pu)}]
            incr li
        }
        set pt $t; set pu $u
    }
    if {$li != [llength $levels]} { error "$what: the driver edge never reached [lindex $levels $li] of the supply" }
    set th [thresholds]
    foreach k {slew_lower delay slew_upper} { set at($k) [lindex $times [lsearch -exact -real $levels [dict get $th $k]]] }
    set s [expr {$at(slew_upper) - $at(slew_lower)}]
    set out {}
    set prev ""
    foreach t $times L $levels {
        set tn [expr {($t - $at(delay)) / $s}]
        if {$prev ne "" && $tn <= $prev} { set tn [expr {$prev + 1e-6}] }
        lappend out $tn $L
        set prev $tn
    }
    # Start on the rail just before the first level and end on the other just after the last.
    set first [lindex $out 0]; set second [lindex $out 2]
    set last [lindex $out end-1]; set before [lindex $out end-3]
    return [concat [list [expr {$first - ($second - $first)}] 0.0] $out [list [expr {$last + ($last - $before)}] 1.0]]
}

# PWL points of one edge of slew S (ns) starting at T0 (ns): {points t50 t_end}, times in ns.
proc char::edge_points {norm dir slew t0 supply} {
    set tn0 [lindex $norm 0]
    set pts {}
    foreach {tn vn} $norm {
        set t [expr {$t0 + ($tn - $tn0) * $slew}]
        set v [expr {$dir eq "rise" ? $vn * $supply : (1.0 - $vn) * $supply}]
        lappend pts $t $v
    }
    return [list $pts [expr {$t0 - $tn0 * $slew}] [lindex $pts end-1]]
}

# Two edges (rise then fall) of slew S: {pwl t_edge1 t_edge2 t_stop t_end}, times in ns; each edge is
# followed by SETTLE ns after its delay-threshold point (or its own tail, when longer); the second by
# TAIL ns instead when given.
proc char::two_edges {shape slew supply settle {tail ""}} {
    variable t_first_edge_ns
    set t1 $t_first_edge_ns
    lassign [edge_points [dict get $shape rise] rise $slew $t1 $supply] p1 m1 e1
    set t2 [expr {max($e1, $m1 + $settle)}]
    lassign [edge_points [dict get $shape fall] fall $slew $t2 $supply] p2 m2 e2
    set tstop [expr {max($e2, $m2 + ($tail eq "" ? $settle : $tail))}]
    set pwl [list 0 0]
    foreach {t v} [concat $p1 $p2] { lappend pwl [format %.6gn $t] [format %.6g $v] }
    # The run goes on a little past the last check (a .meas at the very end is "out of interval").
    return [list [join $pwl] $t1 $t2 $tstop [expr {$tstop + 0.1}]]
}

# One edge of slew S in direction DIR (rise or fall), from the rail it starts on: {pwl t_start t_mid
# t_stop t_end}, times in ns: T_START where the edge leaves its rail (the first point of the driver
# shape), T_MID its delay-threshold point, T_STOP SETTLE ns after T_MID (or the edge's own tail, when
# later).
proc char::one_edge {shape dir slew supply settle} {
    variable t_first_edge_ns
    set t1 $t_first_edge_ns
    lassign [edge_points [dict get $shape $dir] $dir $slew $t1 $supply] p m e
    set tstop [expr {max($e, $m + $settle)}]
    set pwl [list 0 [format %.6g [expr {$dir eq "rise" ? 0.0 : $supply}]]]
    foreach {t v} $p { lappend pwl [format %.6gn $t] [format %.6g $v] }
    return [list [join $pwl] $t1 $m $tstop [expr {$tstop + 0.1}]]
}

# The settling time after an edge of SLEW (ns) into LOAD_PF; after a run's last edge (TAIL 1) with
# tail_ns_per_pf.
proc char::settle_time {slew load_pf {tail 0}} {
    variable settle_base_ns; variable settle_ns_per_pf; variable tail_ns_per_pf
    return [expr {$settle_base_ns + $slew + ($tail ? $tail_ns_per_pf : $settle_ns_per_pf) * $load_pf}]
}

# ---- decks ----

# One copy per leakage state (char::leakage_states), each with its own supply source; inputs at 1 tied
# to it. A three-state cell's output held by the bus is tied to that source at 1 (its current counts in
# the copy's power) and to ground at 0 (no power at 0 V); a driven output is unloaded.
proc char::leakage_deck {info g ports} {
    set copies {}
    set k 0
    set states [leakage_states $info]
    foreach ls $states {
        set bus [dict get $ls bus]
        set onode [expr {$bus eq "" ? "o$k" : ($bus ? "vdd$k" : 0)}]
        set nodes [list [dict get $info output] $onode VDD vdd$k VSS 0]
        dict for {p v} [dict get $ls state] { lappend nodes $p [expr {$v ? "vdd$k" : 0}] }
        lappend copies [dict create K $k PORTS [port_nodes $ports $nodes]]
        incr k
    }
    dict set g TITLE "leakage, [llength $states] states"
    set names {}
    for {set i 0} {$i < $k} {incr i} { lappend names leakage_$i }
    return [dict create deck [fill_template char_leakage.sp $g $copies] names $names states [lmap ls $states {dict get $ls when}]]
}

proc char::delay_deck {info g ports shape arc slew loads} {
    set pin [dict get $arc pin]
    set v [dict get $g SUPPLY]
    set cmax [tcl::mathfunc::max {*}$loads]
    lassign [two_edges $shape $slew $v [settle_time $slew $cmax] [settle_time $slew $cmax 1]] pwl t1 t2 tstop tend
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set out1 [expr {$pos ? "rise" : "fall"}]
    set out2 [expr {$pos ? "fall" : "rise"}]
    set v_lower [dict get $g V_SLEW_LOWER]; set v_upper [dict get $g V_SLEW_UPPER]
    dict set g PWL $pwl
    dict set g T_EDGE2 ${t2}n
    dict set g T_STOP ${tstop}n
    dict set g T_END ${tend}n
    dict set g OUT1 $out1
    dict set g OUT2 $out2
    dict set g OUT1_FROM [expr {$pos ? $v_lower : $v_upper}]
    dict set g OUT1_TO [expr {$pos ? $v_upper : $v_lower}]
    dict set g OUT2_FROM [expr {$pos ? $v_upper : $v_lower}]
    dict set g OUT2_TO [expr {$pos ? $v_lower : $v_upper}]
    dict set g TITLE "arc $pin -> [dict get $info output] when [dict get $arc when] ([dict get $arc sense]), input slew $slew ns"
    set copies {}
    set names {in_slew_1 in_slew_2}
    set k 0
    foreach c $loads {
        set nodes [list [dict get $info output] o$k VDD vdd VSS 0 $pin in]
        dict for {p x} [dict get $arc state] { lappend nodes $p [expr {$x ? "vdd" : 0}] }
        lappend copies [dict create K $k PORTS [port_nodes $ports $nodes] LOAD ${c}p]
        foreach n {delay_1 slew_1 delay_2 slew_2 settled_1 settled_2} { lappend names ${n}_$k }
        incr k
    }
    return [dict create deck [fill_template char_delay.sp $g $copies] names $names out1 $out1 out2 $out2]
}

# The enable arc ARC (char::three_state_arcs) at input slew SLEW, one copy per load of LOADS; the
# output of each starts at the rail opposite VALUE.
proc char::enable_deck {info g ports shape arc slew loads} {
    set pin [dict get $arc pin]
    set v [dict get $g SUPPLY]
    lassign [one_edge $shape fall $slew $v [settle_time $slew [tcl::mathfunc::max {*}$loads] 1]] pwl t0 tm tstop tend
    set up [dict get $arc value]
    set v_lower [dict get $g V_SLEW_LOWER]; set v_upper [dict get $g V_SLEW_UPPER]
    dict set g PWL $pwl
    dict set g IN fall
    dict set g IN_SLEW_FROM $v_upper
    dict set g IN_SLEW_TO $v_lower
    dict set g OUT [expr {$up ? "rise" : "fall"}]
    dict set g OUT_FROM [expr {$up ? $v_lower : $v_upper}]
    dict set g OUT_TO [expr {$up ? $v_upper : $v_lower}]
    dict set g V_START [expr {$up ? 0 : $v}]
    dict set g T_START ${t0}n
    dict set g T_STOP ${tstop}n
    dict set g T_END ${tend}n
    dict set g TITLE "enable $pin -> [dict get $info output] ([expr {$up ? "Z->1" : "Z->0"}]) when [dict get $arc when], input slew $slew ns"
    set copies {}
    set names {in_slew}
    set k 0
    foreach c $loads {
        set nodes [list [dict get $info output] o$k VDD vdd VSS 0 $pin in]
        dict for {p x} [dict get $arc state] { lappend nodes $p [expr {$x ? "vdd" : 0}] }
        lappend copies [dict create K $k PORTS [port_nodes $ports $nodes] LOAD ${c}p]
        foreach n {delay slew start settled} { lappend names ${n}_$k }
        incr k
    }
    return [dict create deck [fill_template char_enable.sp $g $copies] names $names]
}

# The disable arc ARC (char::three_state_arcs) at input slew SLEW: one copy, its output held by an ideal
# source at the rail opposite VALUE; the deck writes disable.dat (time, input voltage, that source's
# current), read by char::disable_time. T_START: where the input's edge leaves its rail (ns).
proc char::disable_deck {info g ports shape arc slew} {
    set pin [dict get $arc pin]
    set v [dict get $g SUPPLY]
    lassign [one_edge $shape rise $slew $v [settle_time $slew 0]] pwl t0 tm tstop tend
    set from [dict get $arc value]
    dict set g PWL $pwl
    dict set g V_HOLD [expr {$from ? 0 : $v}]
    dict set g T_END ${tend}n
    dict set g TITLE "disable $pin -> [dict get $info output] ([expr {$from ? "1->Z" : "0->Z"}]) when [dict get $arc when], input slew $slew ns"
    set nodes [list [dict get $info output] o0 VDD vdd VSS 0 $pin in]
    dict for {p x} [dict get $arc state] { lappend nodes $p [expr {$x ? "vdd" : 0}] }
    dict set g PORTS [port_nodes $ports $nodes]
    return [dict create deck [fill_template char_disable.sp $g {}] names {} t_start $t0 t_stop $tstop]
}

proc char::capacitance_deck {info g ports shape pin slew load} {
    set v [dict get $g SUPPLY]
    lassign [two_edges $shape $slew $v [settle_time $slew $load]] pwl t1 t2 tstop tend
    dict set g T_EDGE1 ${t1}n
    dict set g T_EDGE2 ${t2}n
    dict set g T_STOP ${tstop}n
    dict set g T_END ${tend}n
    dict set g TITLE "input capacitance of $pin, input slew $slew ns, load $load pF"
    set others [lsearch -all -inline -not -exact [dict get $info inputs] $pin]
    set states [states $others]
    set copies {}; set names {}
    set k 0
    foreach s $states {
        set nodes [list [dict get $info output] o$k VDD vdd VSS 0 $pin in$k]
        dict for {p x} $s { lappend nodes $p [expr {$x ? "vdd" : 0}] }
        lappend copies [dict create K $k PORTS [port_nodes $ports $nodes] LOAD ${load}p PWL $pwl]
        lappend names charge_1_$k charge_2_$k
        incr k
    }
    dict set g PWL $pwl
    return [dict create deck [fill_template char_capacitance.sp $g $copies] names $names states $states]
}


# ---- running ngspice ----

# Runs JOBS ({name dir deck} dicts) with at most N ngspice processes at once, one thread each, each in
# its own folder with the kit's .spiceinit. Returns {name log}. A process that cannot start or exits
# non-zero is an error naming its folder. PROGRESS, when given, is a command prefix called with the
# job's name and its status (ok or the failure) as each job ends.
proc char::run_pool {jobs n {progress ""}} {
    variable texts
    variable finished
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set spiceinit [read_text [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set exe [auto_execok ngspice]
    if {$exe eq ""} { error "ngspice is not on PATH" }
    if {$n < 1} { set n 1 }
    set pending $jobs
    set running {}
    set logs {}
    set failures {}
    set here [pwd]
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $n} {
            set j [lindex $pending 0]; set pending [lrange $pending 1 end]
            set dir [dict get $j dir]
            file delete -force $dir
            file mkdir $dir
            write_text [file join $dir .spiceinit] "$spiceinit\nset num_threads=1\n"
            write_text [file join $dir deck.sp] "[dict get $j deck]\n"
            cd $dir
            set code [catch {open |[list {*}$exe -b deck.sp 2>@1] r} ch]
            cd $here
            if {$code} { error "ngspice did not start in $dir: $ch" }
            fconfigure $ch -blocking 0
            set texts($ch) ""
            dict set running $ch [list [dict get $j name] $dir]
            fileevent $ch readable [list char::pool_read $ch]
        }
        set finished {}
        vwait char::finished
        foreach {ch status} $finished {
            lassign [dict get $running $ch] name dir
            dict unset running $ch
            write_text [file join $dir ngspice.log] $texts($ch)
            dict set logs $name $texts($ch)
            unset texts($ch)
            if {$status ne "ok"} { lappend failures "$name: ngspice $status (see $dir/ngspice.log)" }
            if {$progress ne ""} { {*}$progress $name $status }
        }
    }
    if {[llength $failures]} { error "ngspice failed: [join $failures {; }]" }
    return $logs
}

proc char::pool_read {ch} {
    variable texts
    variable finished
    append texts($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set status ok
    if {[catch {close $ch} msg opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? "exited [lindex $ec 2]" : "error: $msg"}]
    }
    lappend finished $ch $status
}

# Every NAME's value from an ngspice log ("name = value" lines of .meas and print). A name missing,
# failed, or given twice is an error: no figure is ever defaulted.
proc char::parse_figures {log names what} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> n v]} {
            if {$n ni $names} continue
            if {[dict exists $found $n]} { error "$what: $n given twice" }
            dict set found $n $v
        }
    }
    set bad {}
    foreach n $names {
        if {![dict exists $found $n]} { lappend bad "$n missing" ; continue }
        if {![string is double -strict [dict get $found $n]]} { lappend bad "$n = [dict get $found $n]" }
    }
    if {[llength $bad]} {
        set errs [lsearch -all -inline -regexp [split $log \n] {(?i)error|failed|out of interval}]
        error "$what: unparsed figures: [join [lrange $bad 0 5] {, }][expr {[llength $bad] > 6 ? " ..." : ""}]\
            [join [lrange $errs 0 4] { | }]"
    }
    return $found
}

# ---- the disable time (spec section "Three-state timing", table three_state) ----

# The rows of an ngspice wrdata file of N numbers a line, flattened; an unparsed line is an error.
proc char::read_columns {path n} {
    set out {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $n} { error "$path: unparsed line '$line' ($n numbers wanted)" }
        foreach x $line { if {![string is double -strict $x]} { error "$path: unparsed line '$line'" } }
        lappend out {*}$line
    }
    if {![llength $out]} { error "$path: no data" }
    return $out
}

# The value of waveform WAVE {t x ...} at time T, linearly interpolated; an error outside it.
proc char::value_at {wave t} {
    set pt ""; set px ""
    foreach {tt x} $wave {
        if {$tt >= $t} {
            if {$pt eq "" || $tt == $pt} { if {$tt == $t} { return $x } else { break } }
            return [expr {$px + ($x - $px) * ($t - $pt) / ($tt - $pt)}]
        }
        set pt $tt; set px $x
    }
    error "time $t is outside the waveform"
}

# The first time at or after FROM at which waveform WAVE {t x ...} reaches LEVEL going DIR (rise: from
# below, fall: from above), linearly interpolated; "" when it never does.
proc char::crossing {wave level dir from} {
    set pt ""; set px ""
    foreach {t x} $wave {
        if {$t < $from} { set pt $t; set px $x; continue }
        if {$pt ne ""} {
            if {$pt < $from} { set px [value_at [list $pt $px $t $x] $from]; set pt $from }
            set hit [expr {$dir eq "rise" ? ($px < $level && $x >= $level) : ($px > $level && $x <= $level)}]
            if {$hit} { return [expr {$pt + ($t - $pt) * ($level - $px) / ($x - $px)}] }
        } elseif {$x == $level} { return $t }
        set pt $t; set px $x
    }
    return ""
}

# The figures of one disable run (bench/char_disable.sp) from WAVE {t v_in i_hold ...} (s, V, A) of a
# rising input of SUPPLY V whose edge leaves its rail at T_START (s): {slew S i_before I delay D}, S and
# D in ns. I is the holding source's current at T_START, just before the edge; D runs from the input's
# delay-threshold point until the current first falls to the spec's release_frac of I (the ratio i/I at
# or below it) after T_START. An error names WHAT when a level is never reached or I is zero.
proc char::disable_time {wave t_start supply what} {
    set frac [spec::release_frac]
    set vin {}; set ratio {}
    foreach {t v i} $wave { lappend vin $t $v }
    set th [thresholds]
    foreach k {slew_lower delay slew_upper} {
        set at($k) [crossing $vin [expr {[dict get $th $k] * $supply}] rise $t_start]
        if {$at($k) eq ""} { error "$what: the input never reaches its $k threshold" }
    }
    set iw {}
    foreach {t v i} $wave { lappend iw $t $i }
    set i0 [value_at $iw $t_start]
    if {$i0 == 0} { error "$what: no current through the holding source before the edge" }
    foreach {t i} $iw { lappend ratio $t [expr {$i / $i0}] }
    set t_rel [crossing $ratio $frac fall $t_start]
    if {$t_rel eq ""} { error "$what: the holding source's current never falls to $frac (release_frac) of its value before the edge ($i0 A)" }
    return [dict create slew [expr {($at(slew_upper) - $at(slew_lower)) * 1e9}] i_before $i0 \
        delay [expr {($t_rel - $at(delay)) * 1e9}]]
}

# ---- figures over several states ----

proc char::min_mean_max {values} {
    if {![llength $values]} { error "min_mean_max: no values" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [dict create min [tcl::mathfunc::min {*}$values] mean [expr {$sum / [llength $values]}] \
        max [tcl::mathfunc::max {*}$values]]
}

# Leakage over the states {when value ...}: min, mean and max, and the states that give min and max.
proc char::leakage_summary {per_state} {
    set s [min_mean_max [dict values $per_state]]
    set lo_state ""; set hi_state ""
    dict for {w v} $per_state {
        if {$lo_state eq "" && $v == [dict get $s min]} { set lo_state $w }
        if {$hi_state eq "" && $v == [dict get $s max]} { set hi_state $w }
    }
    dict set s min_state $lo_state
    dict set s max_state $hi_state
    return $s
}

# Entry-wise greatest of several tables (lists of rows) of one shape.
proc char::table_max {tables} {
    set out [lindex $tables 0]
    foreach t [lrange $tables 1 end] {
        if {[llength $t] != [llength $out]} { error "table_max: tables of different shapes" }
        set next {}
        foreach ra $out rb $t {
            if {[llength $ra] != [llength $rb]} { error "table_max: tables of different shapes" }
            set row {}
            foreach a $ra b $rb { lappend row [expr {max($a, $b)}] }
            lappend next $row
        }
        set out $next
    }
    return $out
}

# ---- the checks on each run's own stimulus (limits of the spec's limits table) ----

# The simulated slew of an input edge (GOT, ns) against the table slew it was scaled to (WANT, ns):
# limit char_input_slew_rel. An error names WHAT.
proc char::check_input_slew {got want what} {
    set lim [spec::limit char_input_slew_rel]
    if {abs($got - $want) > $lim * $want} {
        error "$what slew $got ns, wanted $want ns (outside char_input_slew_rel $lim)"
    }
}

# An output's voltage AT (V) when the next edge comes or the run ends, against the RAIL (V) it went to:
# limit char_settled_frac of SUPPLY. An error names WHAT, and HINT (by default: the settling window).
# A three-state cell's enable run also checks its floating output where the edge starts, against the
# rail it starts from.
proc char::check_settled {at rail supply what {hint ""}} {
    set lim [spec::limit char_settled_frac]
    if {$hint eq ""} { set hint "window too short: char::settle_ns_per_pf, char::tail_ns_per_pf" }
    if {abs($at - $rail) > $lim * $supply} {
        error "$what at $at V, not settled at $rail V (outside char_settled_frac $lim of the supply; $hint)"
    }
}

# Every value of the spec the method reads for CELLS, read once before any simulation: the thresholds,
# the two limits above, the liberty table's slews and the loads of each cell's drive, and for a
# three-state cell the three_state table's release_frac. An error names the first one missing or not
# numeric.
proc char::check_settings {cells} {
    thresholds
    foreach l {char_input_slew_rel char_settled_frac} { spec::limit $l }
    set rows [list index_1_slew_ns]
    foreach cell $cells {
        set info [cell_info $cell]
        lappend rows index_2_load_pf_x[dict get $info drive]
        # A three-state cell's disable time (char::disable_time).
        if {[dict get $info three_state] ne ""} { spec::release_frac }
    }
    foreach row [lsort -unique $rows] {
        set v [spec::value liberty $row]
        if {![llength $v]} { error "spec liberty $row is empty" }
        foreach x $v { if {![string is double -strict $x] || $x <= 0} { error "spec liberty $row: '$x' is not a positive number" } }
    }
}

# ---- the set of entries a cell's results hold ----

# Every entry the results of one cell at one corner must hold, from the spec's pins and the cell's
# function: {leakage WHEN} for every leakage state (char::leakage_states: a three-state cell's name the
# output too), {capacitance PIN} for every input, {arc PIN WHEN SENSE} for every state of the other inputs
# in which the output follows PIN (a three-state cell: enabled states only), and for a three-state cell
# {enable PIN SENSE} and {disable PIN SENSE} of its three_state input.
proc char::expected_entries {info} {
    set out {}
    foreach ls [leakage_states $info] { lappend out [list leakage [dict get $ls when]] }
    foreach pin [dict get $info inputs] { lappend out [list capacitance $pin] }
    foreach pin [dict get $info inputs] {
        foreach a [arcs_of $info $pin] { lappend out [list arc $pin [dict get $a when] [dict get $a sense]] }
    }
    foreach a [three_state_arcs $info] {
        set key [list [dict get $a kind] [dict get $a pin] [dict get $a sense]]
        if {$key ni $out} { lappend out $key }
    }
    return $out
}

# A table of N1 rows of N2 numbers.
proc char::table_complete {t n1 n2} {
    if {[llength $t] != $n1} { return 0 }
    foreach row $t {
        if {[llength $row] != $n2} { return 0 }
        foreach x $row { if {![string is double -strict $x]} { return 0 } }
    }
    return 1
}

# The entries results R hold, in the same form; an entry counts only when complete: a capacitance with
# its rise and fall figure in every state of the other inputs, an arc with its four tables of
# index_1 x index_2 numbers, an enable or disable entry with one arc for each state of the other inputs,
# each with the tables its edge gives (char::three_state_kinds) and no other, of index_1 x index_2
# numbers (an incomplete one is listed as {incomplete ...}).
proc char::entries_of {r} {
    set out {}
    set n1 [llength [dict get $r index_1]]; set n2 [llength [dict get $r index_2]]
    dict for {w v} [dict get $r leakage] {
        lappend out [expr {[string is double -strict $v] ? [list leakage $w] : [list incomplete leakage $w]}]
    }
    set inputs [dict get $r inputs]
    dict for {pin c} [dict get $r capacitance] {
        set ok 1
        foreach e {rise fall} {
            if {![dict exists $c $e] || [dict size [dict get $c $e]] != (1 << ([llength $inputs] - 1))} { set ok 0; continue }
            dict for {w x} [dict get $c $e] { if {![string is double -strict $x]} { set ok 0 } }
        }
        lappend out [expr {$ok ? [list capacitance $pin] : [list incomplete capacitance $pin]}]
    }
    foreach a [dict get $r arcs] {
        set ok 1
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            if {![dict exists $a tables $kind] || ![table_complete [dict get $a tables $kind] $n1 $n2]} { set ok 0 }
        }
        set key [list arc [dict get $a pin] [dict get $a when] [dict get $a sense]]
        lappend out [expr {$ok ? $key : [list incomplete {*}$key]}]
    }
    # Three-state arcs, gathered by {kind pin sense}.
    set ts_arcs [expr {[dict exists $r three_state_arcs] ? [dict get $r three_state_arcs] : {}}]
    set groups {}
    foreach a $ts_arcs { dict lappend groups [list [dict get $a kind] [dict get $a pin] [dict get $a sense]] $a }
    dict for {key items} $groups {
        lassign $key kind pin
        set ok 1
        set want [lmap s [states [lsearch -all -inline -not -exact $inputs $pin]] {when_text $s}]
        set whens [lmap a $items {dict get $a when}]
        if {[lsort $whens] ne [lsort $want]} { set ok 0 }
        foreach a $items {
            if {[catch {three_state_kinds $kind [dict get $a value]} kinds]} { set ok 0; continue }
            if {[lsort [dict keys [dict get $a tables]]] ne [lsort $kinds]} { set ok 0 }
            foreach k $kinds {
                if {![dict exists $a tables $k] || ![table_complete [dict get $a tables $k] $n1 $n2]} { set ok 0 }
            }
        }
        lappend out [expr {$ok ? $key : [list incomplete {*}$key]}]
    }
    return $out
}

# WANT and GOT as sets: an error naming every missing, extra and repeated entry (WHAT names the set).
proc char::compare_entries {want got what} {
    set problems {}
    foreach e $want { if {$e ni $got} { lappend problems "missing: $e" } }
    set seen {}
    foreach e $got {
        if {$e ni $want} { lappend problems "extra: $e" }
        if {[dict exists $seen $e]} { lappend problems "repeated: $e" }
        dict set seen $e 1
    }
    if {[llength $problems]} {
        error "$what: [llength $got] entries, the specification and the function name [llength $want]: [join $problems {; }]"
    }
    return [llength $got]
}

# ---- one cell at one corner: plan the decks, then read their figures ----

# The driver edges of every corner in CORNERS, simulated together: {corner shape}.
proc char::driver_shapes {corners rundir jobs} {
    variable kit_ref
    set jl {}
    foreach corner $corners {
        set ci [corner_info $corner]
        set g [dict create MODELS $char::models SECTION [dict get $ci section] TEMP [dict get $ci temp] \
            SUPPLY [dict get $ci supply] KIT_SPICE [file join $kit_ref spice sg13g2_stdcell.spice]]
        lappend jl [dict create name $corner dir [file join $rundir $corner] deck [fill_template char_shape.sp $g {}]]
    }
    run_pool $jl $jobs
    set out {}
    foreach corner $corners {
        set v [dict get [corner_info $corner] supply]
        set dat [file join $rundir $corner shape.dat]
        set rise {}; set fall {}
        foreach line [split [read_text $dat] \n] {
            if {[string trim $line] eq ""} continue
            lassign $line t x
            if {[llength $line] != 2 || ![string is double -strict $t] || ![string is double -strict $x]} {
                error "$dat: unparsed line '$line'"
            }
            # The ramp rises at 0.1 ns and falls at 2 ns (bench/char_shape.sp).
            if {$t < 2e-9} { lappend rise $t [expr {$x / $v}] } else { lappend fall $t [expr {1.0 - $x / $v}] }
        }
        dict set out $corner [dict create rise [normalise_edge $rise "$dat rising"] fall [normalise_edge $fall "$dat falling"]]
    }
    return $out
}

# Every deck of CELL at CORNER: a plan {cell corner info ci netlist ports decks arcs ...}; the jobs
# for char::run_pool are [char::plan_jobs PLAN].
proc char::plan {cell corner netlist shape rundir} {
    variable cap_slew_index; variable cap_load_index
    set info [cell_info $cell]
    set ci [corner_info $corner]
    set ports [subckt_ports [dict get $netlist path] $cell]
    foreach p $ports { if {$p ni [dict get $info ports]} { error "$cell: netlist port $p is not in the spec's ports '[dict get $info ports]'" } }
    foreach p [dict get $info ports] { if {$p ni $ports} { error "$cell: the netlist's .subckt lacks port $p" } }
    set idx1 [spec::value liberty index_1_slew_ns]
    set idx2 [spec::value liberty index_2_load_pf_x[dict get $info drive]]
    set g [deck_globals $ci $cell $netlist]
    set decks {}
    dict set decks leakage [leakage_deck $info $g $ports]
    foreach pin [dict get $info inputs] {
        dict set decks cap_$pin [capacitance_deck $info $g $ports $shape $pin \
            [lindex $idx1 $cap_slew_index] [lindex $idx2 $cap_load_index]]
    }
    set arcs {}
    foreach pin [dict get $info inputs] {
        foreach arc [arcs_of $info $pin] {
            set a [llength $arcs]
            lappend arcs $arc
            set i 0
            foreach s $idx1 {
                dict set decks arc${a}_slew$i [delay_deck $info $g $ports $shape $arc $s $idx2]
                incr i
            }
        }
    }
    # A three-state cell's enable and disable arcs, every input slew; the enable arcs at every load, the
    # disable arcs once (the output is held: the load does not enter).
    set tsarcs [three_state_arcs $info]
    set a 0
    foreach arc $tsarcs {
        set i 0
        foreach s $idx1 {
            if {[dict get $arc kind] eq "enable"} {
                dict set decks ts${a}_slew$i [enable_deck $info $g $ports $shape $arc $s $idx2]
            } else {
                dict set decks ts${a}_slew$i [disable_deck $info $g $ports $shape $arc $s]
            }
            incr i
        }
        incr a
    }
    return [dict create cell $cell corner $corner info $info ci $ci netlist $netlist ports $ports \
        idx1 $idx1 idx2 $idx2 decks $decks arcs $arcs three_state_arcs $tsarcs rundir $rundir]
}

proc char::plan_jobs {plan} {
    set jl {}
    set tag "[dict get $plan cell]/[dict get $plan corner]"
    dict for {name d} [dict get $plan decks] {
        lappend jl [dict create name $tag/$name dir [file join [dict get $plan rundir] $name] deck [dict get $d deck]]
    }
    return $jl
}

# The results of a plan from the logs of its decks (LOGS: {cell/corner/deck log}).
proc char::collect {plan logs} {
    variable cap_slew_index; variable cap_load_index
    dict with plan {}
    set tag "$cell/$corner"
    set v [dict get $ci supply]
    # Leakage: W -> pW.
    set leak [dict get $decks leakage]
    set f [parse_figures [dict get $logs $tag/leakage] [dict get $leak names] "$tag leakage"]
    set leakage {}
    set k 0
    foreach w [dict get $leak states] {
        dict set leakage $w [expr {[dict get $f leakage_$k] * 1e12}]
        incr k
    }
    # Capacitance: C = Q / V, pF; on the rising edge the source delivers charge (negative current).
    set cap {}
    foreach pin [dict get $info inputs] {
        set d [dict get $decks cap_$pin]
        set f [parse_figures [dict get $logs $tag/cap_$pin] [dict get $d names] "$tag capacitance of $pin"]
        set rise {}; set fall {}
        set k 0
        foreach s [dict get $d states] {
            set w [when_text $s]
            set cr [expr {-[dict get $f charge_1_$k] / $v * 1e12}]
            set cf [expr {[dict get $f charge_2_$k] / $v * 1e12}]
            if {$cr <= 0 || $cf <= 0} { error "$tag: capacitance of $pin in state $w is not positive ($cr, $cf pF)" }
            dict set rise $w $cr
            dict set fall $w $cf
            incr k
        }
        dict set cap $pin [dict create rise $rise fall $fall \
            rise_summary [min_mean_max [dict values $rise]] fall_summary [min_mean_max [dict values $fall]]]
    }
    # Arcs: s -> ns. Edge 1 is the input's rise, edge 2 its fall.
    set arc_results {}
    set a 0
    foreach arc $arcs {
        set tables [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {}]
        set i 0
        foreach s $idx1 {
            set name arc${a}_slew$i
            set d [dict get $decks $name]
            set f [parse_figures [dict get $logs $tag/$name] [dict get $d names] "$tag $name"]
            foreach e {1 2} dir {rise fall} {
                check_input_slew [expr {[dict get $f in_slew_$e] * 1e9}] $s "$tag $name: input $dir"
            }
            set row [dict create cell_rise {} cell_fall {} rise_transition {} fall_transition {}]
            for {set k 0} {$k < [llength $idx2]} {incr k} {
                foreach e {1 2} {
                    set out [dict get $d out$e]
                    dict lappend row cell_$out [expr {[dict get $f delay_${e}_$k] * 1e9}]
                    dict lappend row ${out}_transition [expr {[dict get $f slew_${e}_$k] * 1e9}]
                    # Settled on the rail the edge went to, before the next edge and at the end.
                    set rail [expr {$out eq "rise" ? $v : 0.0}]
                    check_settled [dict get $f settled_${e}_$k] $rail $v "$tag $name: output with [lindex $idx2 $k] pF after edge $e"
                }
            }
            dict for {t r} $row { dict lappend tables $t $r }
            incr i
        }
        lappend arc_results [dict merge $arc [dict create tables $tables]]
        incr a
    }
    # Three-state arcs: s -> ns; each arc's tables (char::three_state_kinds), a disable figure in every
    # index_2 column.
    set ts_results {}
    set a 0
    foreach arc $three_state_arcs {
        set kinds [three_state_kinds [dict get $arc kind] [dict get $arc value]]
        set tables {}
        foreach k $kinds { dict set tables $k {} }
        set i 0
        foreach s $idx1 {
            set name ts${a}_slew$i
            set d [dict get $decks $name]
            set rows {}
            foreach k $kinds { dict set rows $k {} }
            if {[dict get $arc kind] eq "enable"} {
                set f [parse_figures [dict get $logs $tag/$name] [dict get $d names] "$tag $name"]
                check_input_slew [expr {[dict get $f in_slew] * 1e9}] $s "$tag $name: input fall"
                set rail [expr {[dict get $arc value] ? $v : 0.0}]
                set opposite [expr {[dict get $arc value] ? 0.0 : $v}]
                for {set k 0} {$k < [llength $idx2]} {incr k} {
                    lassign $kinds kd kt
                    dict lappend rows $kd [expr {[dict get $f delay_$k] * 1e9}]
                    dict lappend rows $kt [expr {[dict get $f slew_$k] * 1e9}]
                    # Floating at the opposite rail when the edge starts; settled on the rail it went to.
                    check_settled [dict get $f start_$k] $opposite $v "$tag $name: output with [lindex $idx2 $k] pF where the edge starts" \
                        "the floating output left the rail it starts from before the edge"
                    check_settled [dict get $f settled_$k] $rail $v "$tag $name: output with [lindex $idx2 $k] pF"
                }
            } else {
                set dat [file join $rundir $name disable.dat]
                set fig [disable_time [read_columns $dat 3] [expr {[dict get $d t_start] * 1e-9}] $v "$tag $name"]
                check_input_slew [dict get $fig slew] $s "$tag $name: input rise"
                # Driving 0 against the source at the supply, the current leaves the source (negative in
                # ngspice's sign); driving 1 against the source at ground, it enters it.
                set i0 [dict get $fig i_before]
                if {[dict get $arc value] ? $i0 <= 0 : $i0 >= 0} {
                    error "$tag $name: the holding source's current before the edge is $i0 A: the cell does not drive the output to [dict get $arc value] against it"
                }
                dict set rows [lindex $kinds 0] [lrepeat [llength $idx2] [dict get $fig delay]]
            }
            dict for {k r} $rows { dict lappend tables $k $r }
            incr i
        }
        lappend ts_results [dict merge $arc [dict create tables $tables]]
        incr a
    }
    return [dict create cell $cell kind [dict get $info kind] corner $corner section [dict get $ci section] \
        supply $v temp [dict get $ci temp] netlist $netlist ports $ports inputs [dict get $info inputs] \
        output [dict get $info output] function [dict get $info function] \
        three_state [dict get $info three_state] three_state_arcs $ts_results \
        index_1 $idx1 index_2 $idx2 cap_slew [lindex $idx1 $cap_slew_index] cap_load [lindex $idx2 $cap_load_index] \
        leakage $leakage leakage_summary [leakage_summary $leakage] capacitance $cap arcs $arc_results \
        method_md5 [method_md5]]
}

# The results R of one cell at one corner hold exactly the entries the spec and the cell's function
# name (char::expected_entries); an error naming the missing, extra and repeated ones. Returns the count.
proc char::check_entries {r} {
    set what "[dict get $r cell] at [dict get $r corner]"
    return [compare_entries [expected_entries [cell_info [dict get $r cell]]] [entries_of $r] "results of $what"]
}


# ---- results files: build/char/CELL/CORNER/results.tcl ----

proc char::results_path {build cell corner} { return [file join $build char $cell $corner results.tcl] }

proc char::write_results {path results} {
    set lines {}
    dict for {k v} $results { lappend lines [list $k $v] }
    write_text $path "[join $lines \n]\n"
}

# The results of CELL at CORNER; an error when missing, when the benches or this file have changed
# since, or when the extracted netlist they were made from has (md5s).
proc char::read_results {build cell corner} {
    set path [results_path $build $cell $corner]
    if {![file exists $path]} { error "no characterization results for $cell at $corner: $path (run tclsh flow/char.tcl)" }
    set text [read_text $path]
    set r {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2} { error "$path: unparsed line: [string range $line 0 80]" }
        dict set r {*}$line
    }
    foreach k {cell corner netlist leakage capacitance arcs index_1 index_2} {
        if {![dict exists $r $k]} { error "$path: no '$k'" }
    }
    if {![dict exists $r method_md5] || [dict get $r method_md5] ne [method_md5]} {
        error "$path: made by other benches or another flow/charlib.tcl than the current ones: run tclsh flow/char.tcl again"
    }
    set nl [dict get $r netlist]
    if {[dict get $nl source] eq "extracted"} {
        set p [dict get $nl path]
        if {![file exists $p]} { error "$path: made from $p, which no longer exists" }
        if {[file_md5 $p] ne [dict get $nl md5]} { error "$path: made from an older $p (md5 differs): run tclsh flow/char.tcl again" }
    }
    return $r
}

# Area (um2) of MACRO from its LEF SIZE.
proc char::lef_area {path macro} {
    set text [read_text $path]
    set at [string first "MACRO $macro\n" $text]
    if {$at < 0} { error "$path has no MACRO $macro" }
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $at end] -> w h]} { error "$path: MACRO $macro has no SIZE" }
    return [expr {$w * $h}]
}

# md5 of the method: the bench templates and this file. Results made by another method are stale.
proc char::method_md5 {} {
    variable root
    package require md5
    set text ""
    foreach f [concat [lsort [glob -nocomplain [file join $root bench char_*.sp]]] [list [file join $root flow charlib.tcl]]] {
        append text [file tail $f] \n [read_text $f]
    }
    return [string tolower [md5::md5 -hex $text]]
}
