# The function gate after extraction (flow/function.tcl): the product passes; its judge fails one
# vector just past each logic limit at one corner while every other corner passes; missing or garbled
# inputs fail the gate, each for its own reason; -model narrows the check (verdict under a scratch folder,
# never build/results); the function_vectors limit must agree with the input states of the cells.
# The supplies and corners are those of the specification's corners table.
set ::function_no_main 1
source [file join $::tl::root flow function.tcl]
source [file join $::tl::root tests signoff_lib.tcl]
set cell etchmux_mux2tg_1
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

# The cell's inputs as the gate takes them (the ports its function names), against the CDL's PININFO.
gate "function: the inputs taken from the spec's function are the CDL's input pins" {
    lassign [function::pins $cell] out inputs
    assert {$inputs eq [so::inputs]} "inputs {$inputs}, the CDL's PININFO inputs {[so::inputs]}"
    set info [regexp -inline -line {^\*\.PININFO .*$} [tl::read_file [so::product cdl]]]
    assert {[string match "* $out:O*" $info]} "output $out is not the CDL's output pin: $info"
}

# Gate runs on damaged inputs: each in its own build folder holding a copy of the product's files; the
# gate must fail with a VERDICT: fail line whose reason matches the pattern.
proc function_build {name} {
    set d [tl::scratch $name]
    so::put $d $::cell pex.spice [so::product pex.spice]
    return $d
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
proc results_snapshot {dir} {
    set snap {}
    foreach f [lsort [glob -nocomplain -directory $dir *]] { dict set snap [file tail $f] [list [file mtime $f] [tl::read_file $f]] }
    return $snap
}
gate "function -model: without a scratch folder it stops (exit 2); with one its verdict goes there; build/results untouched" {
    set product [file join $::tl::build results]
    set before [results_snapshot $product]
    lassign [so::step function.tcl -model $model] code out
    assert {$code == 2 && [string match "*-model narrow*give -scratch DIR*" $out]} "exit $code: $out"
    set b [function_build model_scratch]
    set s [tl::scratch model_scratch_verdict]
    so::expect_pass function.tcl -build $b -scratch $s -model $model
    assert {[file exists $s/results/function.pass]} "no $s/results/function.pass"
    assert {![file exists $b/results]} "a verdict was written under the -build folder too: [glob -nocomplain $b/results/*]"
    assert {[results_snapshot $product] eq $before} "build/results changed"
}

# The limit function_vectors names the vectors of a cell of the input count its meaning states; a
# value one below or above 2^that count disagrees with the cell's input states and fails the gate,
# before any simulation.
regexp {for an? ([0-9]+)-input cell} [spec::value limits function_vectors meaning] -> nin
set nvec [spec::limit function_vectors]
foreach v [list [expr {int($nvec) - 1}] [expr {int($nvec) + 1}]] {
    fault "function: the spec's function_vectors set to $v (the $nin-input cells have [expr {1 << $nin}] states) fails" [list apply {{v nin} {
        set d [tl::source_copy vectors_$v]
        set f [file join $d docs spec.md]
        set t [tl::read_file $f]
        assert {[regsub -line {^(\| function_vectors \| )[0-9.]+( \|)} $t "\\1$v\\2" t] == 1} "no function_vectors row in the copy's spec"
        tl::write_file $f $t
        set b [function_build vectors_${v}_build]
        lassign [tl::run [info nameofexecutable] $d/flow/function.tcl -root $d -build $b] code out
        so::check_fail "limit function_vectors is $v for a $nin-input cell, which has [expr {1 << $nin}] input states" $code $out
    }} $v $nin]
}
