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
# here from the pins table (every port but VDD, VSS and the output left of "=" in the function).
gate "function: the product's verdict judged every input state of each cell at every corner" {
    set text [tl::read_file [file join $::tl::build results function.pass]]
    set corners [lmap r [spec::table corners] { dict get $r corner }]
    set total 0
    foreach r [spec::table pins] {
        set c [dict get $r cell]
        if {![regexp {^\s*(\w+)\s*=} [dict get $r function] -> out]} { fail "no output in the function of $c" }
        set n [llength [lmap p [dict get $r ports] { if {$p in [list VDD VSS $out]} continue; set p }]]
        set want "$c: [expr {1 << $n}] vectors match the model at [join $corners {, }]"
        assert {[string first $want $text] >= 0} "'$want' not in the verdict: $text"
        incr total [expr {(1 << $n) * [llength $corners]}]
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

