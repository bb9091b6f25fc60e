# The Verilog model of a three-state cell (flow/verilog.tcl): a gate primitive with the spec's enable sense
# (notif0 for the tri-state inverter, as the kit's sg13g2_einvn_2), specify delays from the Liberty (A => Z
# from the combinational group; TE_B => Z the six delays 01, 10, 0z, z1, 1z, z0 from the
# three_state_enable and three_state_disable groups), and the Icarus Verilog run over every input state
# that expects z while disabled and the function's value while enabled. The muxes' modules are unchanged.
# The Liberty read here is tests/cases/three_state_typ.lib (made-up figures in the three-state form of the
# specification's liberty table; every table and entry differ), and, for the product, the committed
# lib/ views. Expected delays are read from the Liberty text by this file's own reader (tl::brace_block),
# never by the writer's procedures.
source [file join $::tl::root flow verilog.tcl]

set case_lib [file join $::tl::root tests cases three_state_typ.lib]
# The three-state cells of the pins table, read here: three_state column not "-".
set ts_cells [lmap r [spec::table pins] { if {[dict get $r three_state] ne "-"} { dict get $r cell } else continue }]
set ts_of [dict create]
foreach r [spec::table pins] { dict set ts_of [dict get $r cell] [dict get $r three_state] }
set mux_cells [lmap r [spec::table pins] { if {[dict get $r three_state] eq "-"} { dict get $r cell } else continue }]

# ---- this file's own reader of Liberty text ----

# The text of the block matching RE (from FROM) in TEXT.
proc block_text {text re {from 0}} {
    lassign [tl::brace_block $text $re $from] start open close
    return [string range $text $start $close]
}
# The timing groups of CELL's output pin in TEXT: a list of {related_pin timing_type text}.
proc own_timing_groups {text cell out} {
    set ct [block_text $text "cell \\($cell\\)"]
    set pt [block_text $ct "pin \\($out\\)"]
    set groups {}
    set at 0
    while {![catch {tl::brace_block $pt {timing \(\)} $at} span]} {
        lassign $span start open close
        set g [string range $pt $start $close]
        regexp {related_pin : "(\w+)";} $g -> rp
        set type ""
        regexp {timing_type : (\w+);} $g -> type
        lappend groups [list $rp $type $g]
        set at [expr {$close + 1}]
    }
    return $groups
}
# Entry [1][1] (0-based; verilog.tcl's point) of table KIND in a timing group's text.
proc own_point {g kind} {
    set tt [block_text $g "\\m$kind \\("]
    if {![regexp {values \(([^;]*)\);} $tt -> vals]} { error "no values in $kind" }
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set row [split [string trim [lindex $rows 1] {"}] ,]
    return [string trim [lindex $row 1]]
}
# The specify lines the module of CELL must hold, worked out from the Liberty text: {A => Z} and
# {TE_B => Z} with their delays.
proc own_specify {libtext cell} {
    set ts [dict get $::ts_of $cell]
    set want {}
    foreach g [own_timing_groups $libtext $cell Z] {
        lassign $g rp type text
        switch -- $type {
            combinational { dict set want $rp [list [own_point $text cell_rise] [own_point $text cell_fall]] }
            three_state_enable { set en [list [own_point $text cell_rise] [own_point $text cell_fall]] }
            three_state_disable { set dis [list [own_point $text cell_rise] [own_point $text cell_fall]] }
            default { error "$cell: timing group of type '$type'" }
        }
    }
    if {![info exists en] || ![info exists dis]} { error "$cell: the Liberty lacks an enable or a disable group" }
    # (01, 10, 0z, z1, 1z, z0): Z->1 and Z->0 are the enable's cell_rise and cell_fall, 0->Z and 1->Z the
    # disable's cell_rise and cell_fall; 01 and 10 as z1 and z0.
    lassign $en z1 z0
    lassign $dis 0z 1z
    dict set want $ts [list $z1 $z0 ${0z} $z1 ${1z} $z0]
    return $want
}
# The module of CELL in Verilog TEXT.
proc module_text {text cell} {
    if {![regexp "`celldefine\nmodule $cell \\(.*?\nendmodule\n`endcelldefine\n" $text m]} { error "no module $cell" }
    return $m
}
# An error unless every path of the module of CELL in VTEXT has the delays the Liberty text gives.
proc check_specify {vtext libtext cell} {
    set m [module_text $vtext $cell]
    dict for {pin delays} [own_specify $libtext $cell] {
        if {![regexp -line "^\\s*\\($pin => Z\\) = \\((\[^)]*)\\);$" $m -> got]} { error "$cell: no path $pin => Z" }
        set got [lmap x [split $got ,] { string trim $x }]
        if {[llength $got] != [llength $delays]} { error "$cell: $pin => Z has [llength $got] delays, the Liberty gives [llength $delays]" }
        foreach a $got b $delays {
            if {!([string is double -strict $a] && abs($a - $b) <= 1e-9)} { error "$cell: $pin => Z = ($got), the Liberty gives ($delays)" }
        }
    }
}
proc case_text {} {
    set tree [liberty::read $::case_lib]
    return [verilog::text $tree [file tail $::case_lib] $::ts_cells]
}

if {![llength $ts_cells]} {
    fault "verilog: the pins table names a three-state cell" { fail "no cell of the pins table has a three_state input" }
}

# ---- the model written from the case Liberty ----

gate "verilog: each three-state cell is notif0 (Z, A, TE_B) with no assign, from the case Liberty" {
    set t [case_text]
    foreach c $ts_cells {
        set m [module_text $t $c]
        assert {[string match "*\tnotif0 (Z, A, [dict get $ts_of $c]);\n*" $m]} "$c: no notif0 line: $m"
        assert {![string match "*assign *" $m]} "$c: an assign line: $m"
    }
}

gate "verilog: the specify delays of every arc equal the case Liberty's ((A => Z) two, (TE_B => Z) six)" {
    set lt [tl::read_file $case_lib]
    set t [case_text]
    foreach c $ts_cells {
        set want [own_specify $lt $c]
        # The case's figures differ from table to table, so a delay taken from another table is caught.
        set six [dict get $want [dict get $ts_of $c]]
        assert {[llength [lsort -unique [lrange $six 1 4]]] == 4} "$c: the case's enable and disable figures are not four different numbers: $six"
        check_specify $t $lt $c
    }
}

fault "verilog: a model whose TE_B => Z delays put 1z where 0z goes fails the comparison with the Liberty" {
    set lt [tl::read_file $case_lib]
    set t [case_text]
    set c [lindex $ts_cells 0]
    set m [module_text $t $c]
    if {![regexp -line {^(\s*\(TE_B => Z\) = \()([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^)]+)(\);)$} $m line pre a b c0 d e f post]} { fail "no six-delay line in $m" }
    set bad [string map [list $line "$pre$a, $b, $e, $d, $c0, $f$post"] $t]
    if {![catch {check_specify $bad $lt $c} msg]} { fail "the swapped delays passed" }
    assert {[string match "$c: TE_B => Z = *" $msg]} "failed for another reason: $msg"
}

gate "verilog: Icarus Verilog runs the model from the case Liberty: 4 states a cell, z while TE_B = 1" {
    set d [tl::scratch case_model]
    tl::write_file $d/m.v [case_text]
    set n [verilog::run_check $d/m.v $d $ts_cells]
    assert {$n == 4 * [llength $ts_cells]} "$n states checked"
    set tb [tl::read_file $d/check_tb.v]
    assert {[regexp -all {\$display} $tb] == 4 * [llength $ts_cells]} "the bench does not display 4 states a cell"
}

# A model that drives instead of z, one with the enable sense inverted, one with the function lost (a
# buffer): each fails the Icarus run on the outputs.
foreach {what from to} {
    "drives instead of z (assign Z = !A)"   "notif0 (Z, A, TE_B);" "assign Z = !A;"
    "has the enable sense inverted (notif1)" "notif0 (Z, A, TE_B);" "notif1 (Z, A, TE_B);"
    "buffers instead of inverting (bufif0)" "notif0 (Z, A, TE_B);" "bufif0 (Z, A, TE_B);"
} {
    fault "verilog: a three-state model that $what fails the Icarus run" [list apply {{from to} {
        set d [tl::scratch case_model_bad]
        set t [case_text]
        set c [lindex $::ts_cells 0]
        set m [module_text $t $c]
        set n [string first $from $m]
        if {$n < 0} { fail "no '$from' in $c" }
        tl::write_file $d/m.v [string map [list $m [string replace $m $n [expr {$n + [string length $from] - 1}] $to]] $t]
        if {![catch {verilog::run_check $d/m.v $d $::ts_cells} msg]} { fail "the damaged model passed" }
        assert {[string match "*differ from the spec's functions*CHECK $c *" $msg]} "failed, but not on the outputs: $msg"
    }} $from $to]
}

# The writer's own checks of the Liberty it reads.
proc lib_without {text cell type} {
    set ct [block_text $text "cell \\($cell\\)"]
    foreach g [own_timing_groups $text $cell Z] {
        if {[lindex $g 1] eq $type} { return [string map [list $ct [string map [list [lindex $g 2] ""] $ct]] $text] }
    }
    error "no $type group in $cell"
}
foreach type {three_state_enable three_state_disable} {
    fault "verilog: a Liberty without the $type group fails the writer" [list apply {{type} {
        set d [tl::scratch no_$type]
        set c [lindex $::ts_cells 0]
        tl::write_file $d/x.lib [lib_without [tl::read_file $::case_lib] $c $type]
        if {![catch {verilog::text [liberty::read $d/x.lib] x.lib $::ts_cells} msg]} { fail "written: $msg" }
        assert {[string match "no $type group from [dict get $::ts_of $c] -> Z" $msg]} "another error: $msg"
    }} $type]
}
fault "verilog: a Liberty whose enable group is combinational fails the writer" {
    set d [tl::scratch te_combinational]
    set t [tl::read_file $case_lib]
    if {![regsub {timing_type : three_state_enable;} $t {timing_type : combinational;} t]} { fail "nothing to change" }
    tl::write_file $d/x.lib $t
    if {![catch {verilog::text [liberty::read $d/x.lib] x.lib $ts_cells} msg]} { fail "written: $msg" }
    assert {[string match "timing group TE_B -> Z is combinational; the three_state input TE_B has only *" $msg]} "another error: $msg"
}
fault "verilog: a three_state_enable group on a mux cell fails the writer" {
    set d [tl::scratch mux_three_state]
    set corner [lindex [spec::corners] 0]
    set lib [lindex [glob -directory [file join $::tl::root lib] *_${corner}_*.lib] 0]
    set t [tl::read_file $lib]
    set c [lindex $mux_cells 0]
    lassign [tl::brace_block $t "cell \\($c\\)"] start open close
    set ct [string range $t $start $close]
    if {![regsub {timing_type : combinational;} $ct {timing_type : three_state_enable;} ct2]} { fail "nothing to change" }
    tl::write_file $d/x.lib [string replace $t $start $close $ct2]
    if {![catch {verilog::text [liberty::read $d/x.lib] x.lib [list $c]} msg]} { fail "written: $msg" }
    assert {[string match "*is three_state_enable, but the spec gives the cell no three_state input" $msg]} "another error: $msg"
}

# The three forms of a three-state output (verilog::function_text), run in Icarus Verilog with the values
# worked out here: notif0 for an inverted input, bufif0 for a passed one, bufif0 behind a wire for any
# other function.
gate "verilog: notif0, bufif0 and bufif0 behind a wire give the function while enabled and z while disabled" {
    set d [tl::scratch function_forms]
    set v "`timescale 1ns/1ps\n"
    foreach {name expr} {f_inv "!A" f_buf "A" f_and "A & B"} {
        append v "module $name (Z, A, B, T); output Z; input A, B, T;\n[verilog::function_text Z $expr "Z = $expr" T]endmodule\n"
    }
    append v "module tb; reg a, b, t; wire zi, zb, za; integer k;\n f_inv ui (zi, a, b, t); f_buf ub (zb, a, b, t); f_and ua (za, a, b, t);\n"
    append v " initial begin for (k = 0; k < 8; k = k + 1) begin {t, b, a} = k; #1 \$display(\"K %0d %b %b %b\", k, zi, zb, za); end end\nendmodule\n"
    tl::write_file $d/f.v $v
    set m [verilog::function_text Z "!A" "Z = !A" T]
    assert {[string match "*\tnotif0 (Z, A, T);\n" $m]} "!A: $m"
    assert {[string match "*\tbufif0 (Z, A, T);\n" [verilog::function_text Z "A" "Z = A" T]]} "A: not a bufif0"
    assert {[string match "*wire Z_value;*assign Z_value = A & B;*bufif0 (Z, Z_value, T);*" [verilog::function_text Z "A & B" "Z = A & B" T]]} "A & B: not a bufif0 behind a wire"
    lassign [tl::run iverilog -o $d/f.vvp $d/f.v] code out
    if {$code} { fail "iverilog: $out" }
    lassign [tl::run vvp -n $d/f.vvp] code out
    for {set k 0} {$k < 8} {incr k} {
        set a [expr {$k & 1}]; set b [expr {($k >> 1) & 1}]; set t [expr {($k >> 2) & 1}]
        set want [expr {$t ? "z z z" : "[expr {!$a}] $a [expr {$a & $b}]"}]
        assert {[regexp -line "^K $k $want\$" $out]} "state $k: want '$want' in: $out"
    }
}

# ---- the product: the committed model and Liberty ----

gate "verilog: lib/etchmux_stdcell.v: each three-state cell a notif0 with the specify delays of the committed typ Liberty" {
    set corner [lindex [spec::corners] 0]
    set lib [lindex [glob -nocomplain -directory [file join $::tl::root lib] *_${corner}_*.lib] 0]
    if {$lib eq ""} { fail "no committed Liberty of corner $corner in lib/" }
    set lt [tl::read_file $lib]
    set vt [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
    if {![llength $ts_cells]} { fail "no three-state cell" }
    foreach c $ts_cells {
        set m [module_text $vt $c]
        assert {[string match "*\tnotif0 (Z, A, [dict get $ts_of $c]);\n*" $m]} "$c: no notif0 line"
        check_specify $vt $lt $c
    }
}

# The muxes' modules, written from the committed typ Liberty, are the committed model's, byte for byte.
gate "verilog: the muxes' modules written from the committed typ Liberty equal lib/etchmux_stdcell.v's, byte for byte" {
    set corner [lindex [spec::corners] 0]
    set lib [lindex [glob -nocomplain -directory [file join $::tl::root lib] *_${corner}_*.lib] 0]
    if {$lib eq ""} { fail "no committed Liberty of corner $corner in lib/" }
    if {![llength $mux_cells]} { fail "no mux cell" }
    set t [verilog::text [liberty::read $lib] [file tail $lib] $mux_cells]
    set vt [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
    foreach c $mux_cells {
        assert {[module_text $t $c] eq [module_text $vt $c]} "$c: the module differs"
    }
}

# ---- the specify delays timed in Icarus Verilog ----

# A timed bench of CELL's module in the Verilog file VFILE (compiled with -gspecify, as flow/verilog.tcl
# compiles): from a disabled start, the three_state input falls with A = 0 (Z: z->1), rises (1->z); A
# rises while disabled; the input falls (z->0), rises (0->z), falls again; then A falls (Z 0->1) and rises
# (1->0). Each edge comes 10 ns after the one before. Returns {edge {from to delay} ...} for the named
# edges z1, 1z, z0, 0z, A_rise, A_fall: the output's first change after the edge, its values before and
# after and the time from the edge (ns, as Icarus prints it at 1 ps). An edge the output does not follow
# gives {from to ""}.
proc timed_edges {vfile cell dir} {
    set ts [dict get $::ts_of $cell]
    set steps [list z1 "$ts = 0;" 1z "$ts = 1;" - "A = 1;" z0 "$ts = 0;" 0z "$ts = 1;" - "$ts = 0;" A_rise "A = 0;" A_fall "A = 1;"]
    set tb "`timescale 1ns/1ps\nmodule timed_tb;\n  reg A, $ts; wire Z;\n  $cell dut (.Z(Z), .A(A), .$ts\($ts));\n"
    append tb "  always @(Z) \$display(\"Z %.4f %b\", \$realtime, Z);\n  initial begin\n    A = 0; $ts = 1;\n"
    foreach {name step} $steps { append tb "    #10 \$display(\"EDGE $name %.4f\", \$realtime); $step\n" }
    append tb "    #10 \$finish;\n  end\nendmodule\n"
    tl::write_file $dir/timed_tb.v $tb
    lassign [tl::run iverilog -gspecify -o $dir/timed.vvp $dir/timed_tb.v $vfile] code out
    if {$code || [regexp -nocase {warning|error|sorry} $out]} { error "iverilog on $vfile: $out" }
    lassign [tl::run vvp -n $dir/timed.vvp] code out
    if {$code} { error "vvp: $out" }
    # The output's value and time line by line; each edge's first change after it.
    set events {}
    foreach l [split $out \n] {
        if {[regexp {^Z (\S+) (\S)$} $l -> t v]} { lappend events [list Z $t $v]
        } elseif {[regexp {^EDGE (\S+) (\S+)$} $l -> n t]} { lappend events [list EDGE $t $n]
        } elseif {[string trim $l] ne "" && ![string match "*finish*" $l]} { error "vvp printed an unparsed line: $l" }
    }
    set got {}
    set z x; set open ""
    foreach e $events {
        lassign $e kind t x
        if {$kind eq "EDGE"} {
            if {$open ne "" && [lindex $open 0] ne "-"} { dict set got [lindex $open 0] [list $z $z ""] }
            set open [list $x $t $z]
            continue
        }
        if {$open ne ""} {
            lassign $open n t0 from
            if {$n ne "-"} { dict set got $n [list $from $x [format %.4f [expr {$t - $t0}]]] }
            set open ""
        }
        set z $x
    }
    if {$open ne "" && [lindex $open 0] ne "-"} { dict set got [lindex $open 0] [list $z $z ""] }
    return $got
}
# The problems of the timed edges GOT against the committed typ Liberty's text LT for CELL: each edge's
# output change and its delay, the Liberty's figure at verilog.tcl's point (own_specify, this file's own
# reader) within half of Icarus's 1 ps precision.
proc timed_problems {got lt cell} {
    set want [own_specify $lt $cell]
    lassign [dict get $want [dict get $::ts_of $cell]] - - d0z dz1 d1z dz0
    lassign [dict get $want A] arise afall
    set problems {}
    foreach {edge from to delay} [list z1 z 1 $dz1 1z 1 z $d1z z0 z 0 $dz0 0z 0 z $d0z A_rise 0 1 $arise A_fall 1 0 $afall] {
        if {![dict exists $got $edge]} { lappend problems "$edge: no such edge in the run"; continue }
        lassign [dict get $got $edge] f t d
        if {$f ne $from || $t ne $to} { lappend problems "$edge: the output went $f -> $t, want $from -> $to"; continue }
        if {abs($d - $delay) > 0.0005 + 1e-9} { lappend problems "$edge: after $d ns, the Liberty gives $delay ns" }
    }
    return $problems
}
proc committed_typ_lib {} {
    set corner [lindex [spec::corners] 0]
    set lib [lindex [glob -nocomplain -directory [file join $::tl::root lib] *_${corner}_*.lib] 0]
    if {$lib eq ""} { error "no committed Liberty of corner $corner in lib/" }
    return $lib
}
gate "verilog: lib/etchmux_stdcell.v timed in Icarus Verilog: every three-state cell's z->1, 1->z, z->0, 0->z and A->Z rise and fall come after the committed typ Liberty's delays" {
    if {![llength $ts_cells]} { fail "no three-state cell" }
    set lt [tl::read_file [committed_typ_lib]]
    foreach c $ts_cells {
        set d [tl::scratch timed_$c]
        set got [timed_edges [file join $::tl::root lib etchmux_stdcell.v] $c $d]
        set p [timed_problems $got $lt $c]
        if {[llength $p]} { fail "$c: [join $p {; }]" }
    }
}
# The committed model with two delays of etchmux_einv_1's module (the first three-state cell) swapped:
# the 0z and 1z of its TE_B path, its z1 and z0, and its A path's rise and fall. Each fails on the two
# edges swapped and no other.
foreach {what pattern swap edges} {
    "0z and 1z of the TE_B path" {^(\s*\(TE_B => Z\) = \()([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^)]+)(\);)$} {$pre$a, $b, $e, $d, $c0, $f$post} {0z 1z}
    "z1 and z0 of the TE_B path" {^(\s*\(TE_B => Z\) = \()([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^,]+), ([^)]+)(\);)$} {$pre$a, $b, $c0, $f, $e, $d$post} {z0 z1}
} {
    fault "verilog: the committed model with $what swapped fails the timed Icarus run, on those two edges" [list apply {{pattern swap edges} {
        set c [lindex $::ts_cells 0]
        set vt [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
        set m [module_text $vt $c]
        if {![regexp -line $pattern $m line pre a b c0 d e f post]} { fail "no six-delay line in $m" }
        set bad [subst $swap]
        if {$bad eq $line} { fail "the swap changed nothing" }
        set d [tl::scratch timed_swap]
        tl::write_file $d/m.v [string map [list $m [string map [list $line $bad] $m]] $vt]
        set p [timed_problems [timed_edges $d/m.v $c $d] [tl::read_file [committed_typ_lib]] $c]
        set named [lsort [lmap x $p {lindex [split $x :] 0}]]
        if {$named ne [lsort $edges]} { fail "problems on [join $named {, }], want on [join $edges {, }]: $p" }
    }} $pattern $swap $edges]
}
fault "verilog: the committed model with the A path's rise and fall swapped fails the timed Icarus run, on those two edges" {
    set c [lindex $ts_cells 0]
    set vt [tl::read_file [file join $::tl::root lib etchmux_stdcell.v]]
    set m [module_text $vt $c]
    if {![regexp -line {^(\s*\(A => Z\) = \()([^,]+), ([^)]+)(\);)$} $m line pre r f post]} { fail "no A path in $m" }
    set d [tl::scratch timed_swap_a]
    tl::write_file $d/m.v [string map [list $m [string map [list $line "$pre$f, $r$post"] $m]] $vt]
    set p [timed_problems [timed_edges $d/m.v $c $d] [tl::read_file [committed_typ_lib]] $c]
    set named [lsort [lmap x $p {lindex [split $x :] 0}]]
    if {$named ne {A_fall A_rise}} { fail "problems on [join $named {, }], want on A_fall, A_rise: $p" }
}
# The timed reading itself on a made-up module whose output never follows the enable: each edge says so.
fault "verilog: a timed run whose output never leaves z fails on every edge" {
    set c [lindex $ts_cells 0]
    set d [tl::scratch timed_stuck]
    tl::write_file $d/m.v "`timescale 1ns/1ps\nmodule $c (Z, A, [dict get $ts_of $c]); output Z; input A, [dict get $ts_of $c]; assign Z = 1'bz; endmodule\n"
    set p [timed_problems [timed_edges $d/m.v $c $d] [tl::read_file [committed_typ_lib]] $c]
    if {[llength $p] != 6} { fail "[llength $p] problems, want 6 (one an edge): $p" }
}
