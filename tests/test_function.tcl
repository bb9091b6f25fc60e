# The function gate after extraction (flow/function.tcl): the product passes; its judge fails one
# vector just past each logic limit at one corner while every other corner passes; missing or garbled
# inputs fail the gate, each for its own reason; -model narrows the check (verdict under a scratch folder,
# never build/results); the vectors are every input state of the cell's inputs (spec::cell_function: every
# port but VDD, VSS and the output), counted here by the test's own reading of the pins table.
# The supplies and corners are those of the specification's corners table.
# flow/function.tcl sourced here defines its procs only (function::main runs when it is the script run).
source [file join $::tl::root flow function.tcl]
source [file join $::tl::root tests signoff_lib.tcl]
set cell $so::cell
set build $::tl::build

gate "function gate passed on the product in this build" {
    if {![file exists $build/results/function.pass]} {
        fail "build/results/function.pass missing: [expr {[file exists $build/results/function.fail] ? [tl::read_file $build/results/function.fail] : {not run}}]"
    }
}

# Made-up voltages for the judge: the model's bits, a clean 0/1 at each corner of the specification.
set expected {0 1 0 1 0 0 1 1}
set supplies {}
foreach r [spec::table corners] { dict set supplies [dict get $r corner] [dict get $r supply_v] }
if {[dict size $supplies] < 2} { error "test_function needs two corners in the specification, it has [dict keys $supplies]" }
proc clean {vdd} { lmap b $::expected { expr {$b ? $vdd : 0.0} } }
# Clean outputs at every corner, with corner CORNER's replaced by VALS.
proc volts_with {corner vals} {
    set v {}
    dict for {c vdd} $::supplies { dict set v $c [expr {$c eq $corner ? $vals : [clean $vdd]}] }
    return $v
}
set lo [spec::limit function_low_max_frac]
set hi [spec::limit function_high_min_frac]

gate "judge: clean outputs at every corner pass" {
    set p [function::judge [volts_with "" {}] $supplies $expected]
    assert {[llength $p] == 0} "problems: $p"
}

# One vector at one corner moved just inside the limit, and just past it; every other corner clean.
dict for {corner vdd} $supplies {
    foreach {side k frac} [list low 0 $lo high 1 $hi] {
        set eps [expr {0.001 * $vdd}]
        set inside [expr {$side eq "low" ? $frac * $vdd - $eps : $frac * $vdd + $eps}]
        set past [expr {$side eq "low" ? $frac * $vdd + $eps : $frac * $vdd - $eps}]
        gate "judge: $corner $side output just inside function_${side}_* passes" [list apply {{corner k v} {
            set vals [lreplace [clean [dict get $::supplies $corner]] $k $k $v]
            set p [function::judge [volts_with $corner $vals] $::supplies $::expected]
            assert {[llength $p] == 0} "problems: $p"
        }} $corner $k $inside]
        fault "judge: $corner $side output just past function_${side}_* fails, the other corners clean" [list apply {{corner k v} {
            set vals [lreplace [clean [dict get $::supplies $corner]] $k $k $v]
            set p [function::judge [volts_with $corner $vals] $::supplies $::expected]
            assert {[llength $p] == 1 && [string match "$corner vector $k: *reads 'x'*" [lindex $p 0]]} "expected one problem at $corner vector $k, got: $p"
        }} $corner $k $past]
    }
}

set last [lindex [dict keys $supplies] end]
fault "judge: an output inverted at one corner ($last) fails" {
    set vals [lreplace [clean [dict get $supplies $last]] 6 6 0.0]
    set p [function::judge [volts_with $last $vals] $supplies $expected]
    assert {[llength $p] == 1 && [string match "$last vector 6: *reads '0', the model gives 1" [lindex $p 0]]} "expected one problem, got: $p"
}
fault "judge: fewer vectors than the model fails" {
    set first [lindex [dict keys $supplies] 0]
    set p [function::judge [volts_with $first [lrange [clean [dict get $supplies $first]] 0 end-1]] $supplies $expected]
    assert {[llength $p] == 1 && [string match "$first: 7 vectors simulated, the model has 8" [lindex $p 0]]} "expected one problem, got: $p"
}

# ---- the three-state judge (function::judge_three_state) on made-up figures ----
# A tri-state inverter's four vectors (inputs A, TE_B; input i is bit i of the vector): the model gives
# 1, 0, z, z. Clean figures: enabled outputs at the model's rail against either resistor, disabled outputs
# at the resistor's rail, 0.5 nA through each output. The limits are read from the specification here
# (the expected problems are written from them, not from the judge).
set ts_inputs {A TE_B}
set ts_expected {1 0 z z}
set imax [spec::limit function_three_state_current_max_na]
proc ts_clean {vdd pull} {
    set volts {}
    set amps {}
    foreach e $::ts_expected {
        lappend volts [expr {$e eq "z" ? ($pull eq "VDD" ? $vdd : 0.0) : ($e ? $vdd : 0.0)}]
        lappend amps 0.5e-9
    }
    return [dict create volts $volts amps $amps]
}
# Clean figures at every corner, with vector K pulled to PULL at CORNER given volts V and amps I ("" keeps).
proc ts_meas {{corner ""} {pull ""} {k -1} {v ""} {i ""}} {
    set m {}
    dict for {c vdd} $::supplies {
        foreach p {VDD VSS} {
            set r [ts_clean $vdd $p]
            if {$c eq $corner && $p eq $pull} {
                if {$v ne ""} { dict set r volts [lreplace [dict get $r volts] $k $k $v] }
                if {$i ne ""} { dict set r amps [lreplace [dict get $r amps] $k $k $i] }
            }
            dict set m $c $p $r
        }
    }
    return $m
}
proc ts_judge {meas} { return [function::judge_three_state $meas $::supplies $::ts_expected $::ts_inputs] }
proc ts_state {k} { return [lindex {{A=0 TE_B=0} {A=1 TE_B=0} {A=0 TE_B=1} {A=1 TE_B=1}} $k] }

gate "three-state judge: clean figures at every corner, both resistors, pass" {
    set p [ts_judge [ts_meas]]
    assert {[llength $p] == 0} "problems: $p"
}

# At each corner in turn, every other corner clean: a disabled output just inside and just past each limit
# of its resistor (pulled to VSS: low frac; pulled to VDD: high frac), the current just under and just over
# the limit (either sign), and an enabled output just past each logic limit against either resistor.
dict for {corner vdd} $supplies {
    set eps [expr {0.001 * $vdd}]
    set cases [list \
        "disabled vector 2 pulled to VSS, output just under function_low_max_frac" VSS 2 [expr {$lo * $vdd - $eps}] "" {} \
        "disabled vector 3 pulled to VSS, output just over function_low_max_frac" VSS 3 [expr {$lo * $vdd + $eps}] "" {reads 'x', disabled (the model gives z) it must follow the resistor to 0} \
        "disabled vector 2 pulled to VDD, output just over function_high_min_frac" VDD 2 [expr {$hi * $vdd + $eps}] "" {} \
        "disabled vector 3 pulled to VDD, output just under function_high_min_frac" VDD 3 [expr {$hi * $vdd - $eps}] "" {reads 'x', disabled (the model gives z) it must follow the resistor to 1} \
        "disabled vector 2 pulled to VDD, current at the limit" VDD 2 "" [expr {$imax * 1e-9}] {} \
        "disabled vector 2 pulled to VSS, current just under the limit, negative" VSS 2 "" [expr {-0.999 * $imax * 1e-9}] {} \
        "disabled vector 2 pulled to VDD, current just over the limit" VDD 2 "" [expr {1.001 * $imax * 1e-9}] {disabled, the output's current is * nA, over function_three_state_current_max_na*} \
        "disabled vector 3 pulled to VSS, current just over the limit, negative" VSS 3 "" [expr {-1.001 * $imax * 1e-9}] {disabled, the output's current is * nA, over function_three_state_current_max_na*} \
        "disabled vector 3 pulled to VDD, output at the other rail (the cell drives)" VDD 3 0.0 "" {reads '0', disabled (the model gives z) it must follow the resistor to 1} \
        "enabled vector 0 (model 1) pulled to VSS, output just over function_high_min_frac" VSS 0 [expr {$hi * $vdd + $eps}] "" {} \
        "enabled vector 0 (model 1) pulled to VSS, output just under function_high_min_frac" VSS 0 [expr {$hi * $vdd - $eps}] "" {reads 'x', the model gives 1} \
        "enabled vector 0 (model 1) pulled to VDD, output just under function_high_min_frac" VDD 0 [expr {$hi * $vdd - $eps}] "" {reads 'x', the model gives 1} \
        "enabled vector 1 (model 0) pulled to VDD, output just under function_low_max_frac" VDD 1 [expr {$lo * $vdd - $eps}] "" {} \
        "enabled vector 1 (model 0) pulled to VDD, output just over function_low_max_frac" VDD 1 [expr {$lo * $vdd + $eps}] "" {reads 'x', the model gives 0} \
        "enabled vector 1 (model 0) pulled to VSS, output just over function_low_max_frac" VSS 1 [expr {$lo * $vdd + $eps}] "" {reads 'x', the model gives 0} \
        "enabled vector 1 (model 0) pulled to VSS, output at the other rail" VSS 1 $vdd "" {reads '1', the model gives 0} \
        "enabled vector 1 (model 0) pulled to VDD, 12 uA through the output (not judged while enabled)" VDD 1 "" 12e-6 {} \
    ]
    foreach {what pull k v i want} $cases {
        set body [list apply {{corner pull k v i want} {
            set p [ts_judge [ts_meas $corner $pull $k $v $i]]
            if {$want eq ""} {
                assert {[llength $p] == 0} "problems: $p"
            } else {
                set pattern "$corner vector $k ([ts_state $k]) pulled to $pull: *$want"
                assert {[llength $p] == 1 && [string match $pattern [lindex $p 0]]} "expected one problem matching '$pattern', got: $p"
            }
        }} $corner $pull $k $v $i $want]
        if {$want eq ""} { gate "three-state judge: $corner: $what passes, the other corners clean" $body } else {
            fault "three-state judge: $corner: $what fails, naming corner, vector and resistor, the other corners clean" $body
        }
    }
}

fault "three-state judge: a corner without the run pulled to VSS fails" {
    set first [lindex [dict keys $supplies] 0]
    set m [ts_meas]
    dict set m $first [dict remove [dict get $m $first] VSS]
    set p [ts_judge $m]
    assert {[llength $p] == 1 && [lindex $p 0] eq "$first: no run with the output pulled to VSS"} "got: $p"
}
fault "three-state judge: fewer output voltages, or fewer currents, than the model's vectors fails" {
    set last [lindex [dict keys $supplies] end]
    foreach key {volts amps} {
        set m [ts_meas]
        dict set m $last VDD $key [lrange [dict get $m $last VDD $key] 0 end-1]
        set p [ts_judge $m]
        assert {[llength $p] == 1 && [string match "$last pulled to VDD: * simulated, the model has 4 vectors" [lindex $p 0]]} "$key: got: $p"
    }
}

# The greatest disabled current the verdict reports: unequal figures, the greatest at one place then at
# another (both orders); the enabled vectors' far greater currents are left out.
fault "three-state: the greatest disabled current is the greatest, in either order, enabled vectors left out" {
    set c1 [lindex [dict keys $supplies] 0]
    set c2 [lindex [dict keys $supplies] end]
    if {$c1 eq $c2} { fail "needs two corners" }
    foreach {big small} [list [list $c1 VSS 2] [list $c2 VDD 3] [list $c2 VDD 3] [list $c1 VSS 2]] {
        set m [ts_meas]
        lassign $big bc bp bk
        lassign $small sc sp sk
        dict set m $bc $bp amps [lreplace [dict get $m $bc $bp amps] $bk $bk -7e-9]
        dict set m $sc $sp amps [lreplace [dict get $m $sc $sp amps] $sk $sk 3e-9]
        dict set m $c1 VDD amps [lreplace [dict get $m $c1 VDD amps] 1 1 12e-6]
        lassign [function::greatest_disabled_current $m $ts_expected] na c k p
        assert {abs($na - 7.0) < 1e-9 && $c eq $bc && $k == $bk && $p eq $bp} "want 7 nA at $big, got $na at $c vector $k $p"
    }
}

# ngspice's output read by the gate: a missing or garbled figure is an error naming it.
fault "three-state: ngspice output without a figure, or with a garbled one, fails the read" {
    set log ""
    foreach p {vdd vss} { for {set k 0} {$k < 4} {incr k} { append log "vout_v${k}_$p = 1.0e+00\niout_v${k}_$p = 1.0e-10\n" } }
    set m [function::measured_three_state $log 4]
    assert {[dict get $m VSS amps] eq {1.0e-10 1.0e-10 1.0e-10 1.0e-10}} "the full log read as $m"
    set cut [regsub -line {^iout_v3_vss = .*$} $log ""]
    if {![catch {function::measured_three_state $cut 4} msg]} { fail "a missing current was accepted" }
    assert {[string match "*no output current for vector 3 pulled to VSS*" $msg]} "other error: $msg"
    set bad [regsub -line {^vout_v2_vdd = .*$} $log "vout_v2_vdd = nan"]
    if {![catch {function::measured_three_state $bad 4} msg]} { fail "a garbled voltage was accepted" }
    assert {[string match "*no output voltage for vector 2 pulled to VDD*" $msg]} "other error: $msg"
}

# The model's values for a three-state cell (function::expected, Icarus Verilog): z exactly where the
# three_state input is 1. A model that drives there, or inverts the enable sense, fails; so does z from a
# cell that always drives.
set ts_cell [lindex [lmap c $so::cells { if {[dict get [spec::cell_function $c] three_state] ne ""} { set c } else continue }] 0]
proc ts_model {dir cell body} {
    tl::write_file $dir/m.v "`timescale 1ns/1ps\nmodule $cell (Z, A, TE_B); output Z; input A, TE_B; $body endmodule\n"
    return $dir/m.v
}
gate "three-state: the notif0 model gives 1 0 z z (function::expected)" {
    if {$ts_cell eq ""} { fail "no three-state cell in the pins table" }
    set d [tl::scratch ts_model_ok]
    set bits [function::expected $ts_cell [ts_model $d $ts_cell "notif0 (Z, A, TE_B);"] $d]
    assert {$bits eq {1 0 z z}} "got $bits"
}
foreach {what body pattern} {
    "a model that drives while disabled"  "assign Z = !A;"          "*gives '1' for vector 2 (A=0 TE_B=1), a disabled state (TE_B = 1)*"
    "a model with the enable sense inverted" "notif1 (Z, A, TE_B);" "*gives 'z' for vector 0 (A=0 TE_B=0), an enabled state (TE_B = 0)*"
} {
    fault "three-state: $what fails function::expected" [list apply {{body pattern} {
        if {$::ts_cell eq ""} { fail "no three-state cell in the pins table" }
        set d [tl::scratch ts_model_bad]
        if {![catch {function::expected $::ts_cell [ts_model $d $::ts_cell $body] $d} msg]} { fail "accepted: $msg" }
        assert {[string match $pattern $msg]} "another error: $msg"
    }} $body $pattern]
}
fault "a mux model that gives z fails function::expected" {
    set d [tl::scratch mux_model_z]
    tl::write_file $d/m.v "module $cell (X, A0, A1, S); output X; input A0, A1, S; assign X = S ? 1'bz : A0; endmodule\n"
    if {![catch {function::expected $cell $d/m.v $d} msg]} { fail "accepted: $msg" }
    assert {[string match "the model gives 'z' for vector 4" $msg]} "another error: $msg"
}

# The gate on a stand-in for the tri-state inverters: the kit's sg13g2_einvn_2 schematic netlist (its
# spice file, the same pins and enable sense), renamed to each three-state cell of the pins table, in a
# scratch build; the model a notif0. It passes; with the enable sense inverted in the netlist (the output
# stack's NMOS gated by TE_B, its PMOS by TE) it fails on the vectors, resistors and corners named.
proc ts_standin {name {invert 0}} {
    set spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set t [tl::read_file $spice]
    if {![regexp {\n(\.subckt sg13g2_einvn_2 Z A TE_B VDD VSS\n.*?\n\.ends)} $t -> sub]} { error "no sg13g2_einvn_2 in $spice" }
    if {$invert} {
        set n 0
        incr n [regsub -line {^(XN2 net1) TE (VSS VSS .*)$} $sub {\1 TE_B \2} sub]
        incr n [regsub -line {^(XP1 net2) TE_B (VDD VDD .*)$} $sub {\1 TE \2} sub]
        if {$n != 2} { error "the kit's sg13g2_einvn_2 has no XN2/XP1 gated by TE/TE_B to swap" }
    }
    set d [tl::scratch $name]
    set cells [lmap c $so::cells { if {[dict get [spec::cell_function $c] three_state] ne ""} { set c } else continue }]
    if {![llength $cells]} { error "no three-state cell in the pins table" }
    set m ""
    foreach c $cells {
        tl::write_file $d/cells/$c/$c.pex.spice "[string map [list sg13g2_einvn_2 $c] $sub]\n"
        append m "module $c (Z, A, TE_B); output Z; input A, TE_B; notif0 (Z, A, TE_B); endmodule\n"
    }
    tl::write_file $d/m.v $m
    return [list $d $cells]
}
# The function gate's resistor as the specification TEXT writes it (the three_state table's row
# function_pull_kohm), read here apart from flow/spec.tcl and flow/function.tcl.
proc own_pull_kohm {text} {
    if {![regexp -line {^\| function_pull_kohm \| *([^| ]+) *\| kohm \|} $text -> v]} { error "the specification has no function_pull_kohm row in kohm" }
    return $v
}
# A run of the gate on the stand-in (ts_standin: folder D, CELLS) judged against the resistor KOHM: the
# verdict names it for each cell; the report has each cell's 16 rows (4 vectors, 2 resistors, 2 corners),
# each passing and naming it with its rail; each corner's deck ties every copy's output to its rail by
# one resistor of KOHM x 1000 ohm, 8 resistors a deck (4 vectors, 2 rails), no other.
proc ts_standin_pulled {out d cells kohm} {
    foreach c $cells {
        assert {[regexp "$c: 4 vectors match the model at [join [dict keys $::supplies] {, }], the output pulled to VDD and to VSS by (\\S+) kohm; the greatest disabled output current \[0-9.]+ nA" $out -> got]} "$c not in the verdict: $out"
        assert {$got == $kohm} "$c: the verdict names $got kohm, the specification $kohm kohm: $out"
        set rep [tl::read_file $d/reports/function/function.md]
        set at [string first "\n## $c\n" $rep]
        if {$at < 0} { fail "$c: no section in the report: $rep" }
        set end [string first "\n## " $rep [expr {$at + 1}]]
        set sect [string range $rep $at [expr {$end < 0 ? "end" : $end}]]
        set rows [regexp -all -inline -line {^\| (\S+) \| \d \| A=\d TE_B=\d \| (\S+) kohm to (VDD|VSS) \| .* \| pass \|$} $sect]
        assert {[llength $rows] == 4 * 16} "$c: [expr {[llength $rows] / 4}] passing rows in its section of the report, want 16: $sect"
        foreach {- corner r rail} $rows { assert {$r == $kohm} "$c $corner: a report row names $r kohm to $rail, the specification $kohm kohm" }
        foreach corner [dict keys $::supplies] {
            set deck [tl::read_file $d/function/$c/$c.$corner.sp]
            set res [regexp -all -inline -line {^R\S+ (\S+) (\S+) (\S+)$} $deck]
            assert {[llength $res] == 4 * 8} "$c $corner: [expr {[llength $res] / 4}] resistors in the deck, want 8: $deck"
            foreach {- from rail ohm} $res {
                assert {$rail in {VDD VSS} && [string match "*_out" $from]} "$c $corner: a resistor from $from to $rail"
                assert {[string is double -strict $ohm] && $ohm == $kohm * 1000} "$c $corner: a resistor of '$ohm' ohm, the specification gives $kohm kohm"
            }
        }
    }
}
gate "function gate on the kit's einvn_2 netlist standing in for each three-state cell: passes, both resistors of the spec's function_pull_kohm, every corner" {
    lassign [ts_standin ts_standin] d cells
    set out [so::expect_pass function.tcl -build $d -cell $cells -model $d/m.v]
    ts_standin_pulled $out $d $cells [own_pull_kohm [tl::read_file [file join $::tl::root docs spec.md]]]
}
# The resistor follows the specification: a copy with function_pull_kohm at other values (below and above
# the spec's) puts that resistor in every deck and names it in the report and the verdict.
foreach kohm {47 220} {
    gate "function gate on the stand-in with function_pull_kohm $kohm in a specification copy: the decks, the report and the verdict follow it" [list apply {{kohm} {
        set t [tl::read_file [file join $::tl::root docs spec.md]]
        if {[own_pull_kohm $t] == $kohm} { fail "the specification already gives $kohm kohm: the case shows nothing" }
        if {[regsub -line {^(\| function_pull_kohm \|) [^|]+ \|} $t "\\1 $kohm |" t2] != 1} { fail "no function_pull_kohm row to edit" }
        lassign [ts_standin ts_standin_pull_$kohm] d cells
        tl::write_file $d/spec.md $t2
        set out [so::expect_pass function.tcl -build $d -cell $cells -model $d/m.v -spec $d/spec.md]
        ts_standin_pulled $out $d $cells $kohm
    }} $kohm]
}
fault "function gate on the stand-in with its enable sense inverted fails, naming vector, resistor and corner" {
    lassign [ts_standin ts_standin_inverted 1] d cells
    set c [lindex $cells 0]
    set out [so::expect_fail "^$c: \\S+ vector 1 \\(A=1 TE_B=0\\) pulled to VDD: output \\S+ V reads '1', the model gives 0" function.tcl -build $d -cell $c -model $d/m.v]
    foreach corner [dict keys $supplies] {
        foreach pattern [list "$corner vector 0 (A=0 TE_B=0) pulled to VSS: output * V reads '0', the model gives 1" \
                "$corner vector 2 (A=0 TE_B=1) pulled to VSS: output * V reads '1', disabled*" \
                "$corner vector 3 (A=1 TE_B=1) pulled to VDD: disabled, the output's current is *"] {
            assert {[string match "*$pattern*" $out]} "'$pattern' not in the verdict: $out"
        }
    }
    set rep [tl::read_file $d/reports/function/function.md]
    assert {[regexp -line {^\| \S+ \| 1 \| A=1 TE_B=0 \| \S+ kohm to VDD \| .* \| FAIL: output \S+ V reads '1', the model gives 0 \|$} $rep]} "the report does not name vector 1 pulled to VDD: $rep"
}

fault "function gate on the stand-in: a three-state cell's netlist cut to half its bytes fails" {
    lassign [ts_standin ts_standin_cut] d cells
    set c [lindex $cells 0]
    so::truncate $d/cells/$c/$c.pex.spice $d/cells/$c/$c.pex.spice
    so::expect_fail "^$c \\S+: (ngspice exit|ngspice printed no)" function.tcl -build $d -cell $c -model $d/m.v
}
# The three-state figures of the specification, each removed or garbled in a copy of it: the gate fails
# before any simulation, naming it.
foreach {what edit pattern} {
    "without the limit function_three_state_current_max_na"
        {regsub -line {^\| function_three_state_current_max_na \|.*\n} $t ""}
        {no row 'function_three_state_current_max_na'}
    "with the limit function_three_state_current_max_na in uA"
        {regsub -line {^(\| function_three_state_current_max_na \| [^|]+ \|) nA \|} $t {\1 uA |}}
        {function_three_state_current_max_na is in 'uA', not nA}
    "without function_pull_kohm in the three_state table"
        {regsub -line {^\| function_pull_kohm \|.*\n} $t ""}
        {no row 'function_pull_kohm'}
    "with function_pull_kohm not a number"
        {regsub -line {^(\| function_pull_kohm \|) [^|]+ \|} $t {\1 many |}}
        {function_pull_kohm 'many' is not a positive number}
} {
    fault "function gate on the stand-in: a specification $what fails" [list apply {{edit pattern} {
        lassign [ts_standin ts_standin_spec] d cells
        set t [tl::read_file [file join $::tl::root docs spec.md]]
        set t2 [eval $edit]
        if {$t2 eq $t} { fail "the edit changed nothing" }
        tl::write_file $d/spec.md $t2
        so::expect_fail [string map {( \\( ) \\) ' '} $pattern] function.tcl -build $d -cell $cells -model $d/m.v -spec $d/spec.md
    }} $edit $pattern]
}

# Each cell's inputs as the gate takes them (spec::cell_function), against its CDL's PININFO, for every
# cell of the pins table.
gate "function: the inputs taken from the spec's pins table are the CDL's input pins, for every cell" {
    if {![llength $so::cells]} { fail "the spec's pins table lists no cell" }
    foreach c $so::cells {
        set f [spec::cell_function $c]
        set out [dict get $f output]; set inputs [dict get $f inputs]
        assert {$inputs eq [so::inputs $c]} "$c: inputs {$inputs}, the CDL's PININFO inputs {[so::inputs $c]}"
        set info [regexp -inline -line {^\*\.PININFO .*$} [tl::read_file [so::product cdl $c]]]
        assert {[string match "* $out:O*" $info]} "$c: output $out is not the CDL's output pin: $info"
    }
}

# The product's verdict names every input state at every corner: 2^inputs vectors, the inputs counted
# here from the pins table (every port but VDD, VSS and the output left of "=" in the function), each
# twice for a three-state cell (the output pulled to VDD, then to VSS).
gate "function: the product's verdict judged every input state of each cell at every corner" {
    set text [tl::read_file [file join $::tl::build results function.pass]]
    set corners [lmap r [spec::table corners] { dict get $r corner }]
    set total 0
    foreach r [spec::table pins] {
        set c [dict get $r cell]
        if {![regexp {^\s*(\w+)\s*=} [dict get $r function] -> out]} { fail "no output in the function of $c" }
        set n [llength [lmap p [dict get $r ports] { if {$p in [list VDD VSS $out]} continue; set p }]]
        set want "$c: [expr {1 << $n}] vectors match the model at [join $corners {, }]"
        # A three-state cell (three_state column not "-") is judged twice a vector: pulled to VDD, to VSS.
        set runs 1
        if {[dict get $r three_state] ne "-"} { append want ", the output pulled to VDD and to VSS"; set runs 2 }
        assert {[string first $want $text] >= 0} "'$want' not in the verdict: $text"
        incr total [expr {(1 << $n) * [llength $corners] * $runs}]
    }
    assert {[string match "*($total outputs judged)*" $text]} "the verdict does not count $total outputs: $text"
}

# spec::cell_function on a specification written for the test: every port but VDD, VSS and the output is an
# input, whether the function names it or not (its states are simulated too); a function naming a word
# that is not an input, an output that is not a port, a missing supply or no "=" is an error.
gate "spec::cell_function: the inputs are every port but VDD, VSS and the output, in port order" {
    set d [tl::scratch cell_function]
    tl::write_file $d/spec.md [join {
        "<!-- table: pins -->"
        "| cell | ports | function | three_state |"
        "|---|---|---|---|"
        "| t_and | Y B VDD A C VSS | Y = A & B | - |"
        "| t_word | Y A B VDD VSS | Y = A & Q | - |"
        "| t_out | Y A B VDD VSS | Z = A & B | - |"
        "| t_supply | Y A B VDD | Y = A & B | - |"
        "| t_form | Y A B VDD VSS | A & B | - |"
        "| t_self | Y A B VDD VSS | Y = A & Y | - |"
        ""
    } \n]
    set keep $spec::file
    spec::set_file $d/spec.md
    set r [catch {
        set f [spec::cell_function t_and]
        assert {[dict get $f output] eq "Y" && [dict get $f inputs] eq {B A C} && [dict get $f expr] eq "A & B"} "t_and: $f"
        foreach {c pattern} {
            t_word   {names 'Q', which is not an input}
            t_out    {output Z is not a port}
            t_supply {port VSS missing}
            t_form   {is not of the form OUT = EXPR}
            t_self   {names 'Y', which is not an input}
        } {
            if {![catch {spec::cell_function $c} msg]} { fail "$c: no error: $msg" }
            assert {[string match "*$pattern*" $msg]} "$c: another error: $msg"
        }
    } msg opts]
    spec::set_file $keep
    if {$r} { return -options $opts $msg }
}

# Gate runs on damaged inputs: each in its own build folder holding a copy of the product's files; the
# gate must fail with a VERDICT: fail line whose reason matches the pattern.
# A scratch build holding every cell's extracted netlist (the gate judges every cell of the pins table).
proc function_build {name} {
    return [so::build $name pex.spice]
}
set model [file join $::tl::root lib etchmux_stdcell.v]

fault "function gate fails without the extracted netlist" {
    set d [function_build nopex]
    file delete $d/cells/$cell/$cell.pex.spice
    so::expect_fail "missing file: .*$cell\\.pex\\.spice" function.tcl -build $d
}
fault "function gate fails on a truncated extracted netlist" {
    set d [function_build cutpex]
    set t [tl::read_file $d/cells/$cell/$cell.pex.spice]
    tl::write_file $d/cells/$cell/$cell.pex.spice [string range $t 0 [expr {[string length $t] / 2}]]
    so::expect_fail "^$cell \\S+: (ngspice exit|ngspice printed no value)" function.tcl -build $d
}
fault "function gate fails without the Verilog model" {
    set d [function_build nomodel]
    so::expect_fail {missing file: .*none\.v} function.tcl -build $d -model $d/none.v
}
fault "function gate fails on a model that gives the wrong function (A0 and A1 swapped)" {
    set d [function_build wrongmodel]
    tl::write_file $d/m.v "module $cell (X, A0, A1, S); output X; input A0, A1, S; assign X = S ? A0 : A1; endmodule\n"
    so::expect_fail "^$cell: \\S+ vector \\d+: output .* the model gives" function.tcl -build $d -model $d/m.v
}
fault "function gate fails when ngspice is not on PATH" {
    set d [function_build nongspice]
    file mkdir $d/bin
    foreach t {iverilog vvp} { file link -symbolic $d/bin/$t [lindex [auto_execok $t] 0] }
    lassign [so::with_env [list PATH $d/bin] function.tcl -build $d] code out
    so::check_fail {tool 'ngspice' is not on PATH} $code $out
}
fault "function gate fails with the kit named nokit" {
    set d [function_build nokit]
    lassign [so::with_env [list PDK_ROOT [so::nokit]] function.tcl -build $d] code out
    so::check_fail {the kit ihp-sg13g2 is not under PDK_ROOT} $code $out
}

# -model narrows the check: its verdict never goes to build/results.
gate "function -model: without a scratch folder it stops (exit 2); with one its verdict goes there; build/results untouched" {
    set product [file join $::tl::build results]
    set before [so::results_snapshot $product]
    lassign [so::step function.tcl -model $model] code out
    assert {$code == 2 && [string match "*-model narrow*give -scratch DIR*" $out]} "exit $code: $out"
    set b [function_build model_scratch]
    set s [tl::scratch model_scratch_verdict]
    so::expect_pass function.tcl -build $b -scratch $s -model $model
    assert {[file exists $s/results/function.pass]} "no $s/results/function.pass"
    assert {![file exists $b/results]} "a verdict was written under the -build folder too: [glob -nocomplain $b/results/*]"
    assert {[so::results_snapshot $product] eq $before} "build/results changed"
}

