# The function gate after extraction (flow/function.tcl): the product passes; its judge fails one
# vector just past each logic limit at one corner while the other corner passes; missing or garbled
# inputs fail the gate.
set ::function_no_main 1
source [file join $::tl::root flow function.tcl]
set cell etchmux_mux2tg_1
set build $::tl::build

gate "function gate passed on the product in this build" {
    if {![file exists $build/results/function.pass]} {
        fail "build/results/function.pass missing: [expr {[file exists $build/results/function.fail] ? [tl::read_file $build/results/function.fail] : {not run}}]"
    }
}

# Made-up voltages for the judge: the model's bits, a clean 0/1 at each corner.
set expected {0 1 0 1 0 0 1 1}
set supplies {typ 1.20 slow 1.08}
proc clean {vdd} { lmap b $::expected { expr {$b ? $vdd : 0.0} } }
set lo [spec::limit function_low_max_frac]
set hi [spec::limit function_high_min_frac]

gate "judge: clean outputs at both corners pass" {
    set p [function::judge [dict create typ [clean 1.20] slow [clean 1.08]] $supplies $expected]
    assert {[llength $p] == 0} "problems: $p"
}

# One vector at one corner moved to the limit, just inside it, and just past it; the other corner clean.
foreach corner {typ slow} other {slow typ} {
    foreach {side k frac} [list low 0 $lo high 1 $hi] {
        set vdd [dict get $supplies $corner]
        set eps [expr {0.001 * $vdd}]
        set inside [expr {$side eq "low" ? $frac * $vdd - $eps : $frac * $vdd + $eps}]
        set past [expr {$side eq "low" ? $frac * $vdd + $eps : $frac * $vdd - $eps}]
        gate "judge: $corner $side output just inside function_${side}_* passes" [list apply {{corner other k v} {
            set vals [lreplace [clean [dict get $::supplies $corner]] $k $k $v]
            set p [function::judge [dict create $corner $vals $other [clean [dict get $::supplies $other]]] $::supplies $::expected]
            assert {[llength $p] == 0} "problems: $p"
        }} $corner $other $k $inside]
        fault "judge: $corner $side output just past function_${side}_* fails, $other clean" [list apply {{corner other k v} {
            set vals [lreplace [clean [dict get $::supplies $corner]] $k $k $v]
            set p [function::judge [dict create $corner $vals $other [clean [dict get $::supplies $other]]] $::supplies $::expected]
            assert {[llength $p] == 1} "expected one problem, got: $p"
        }} $corner $other $k $past]
    }
}

fault "judge: an output inverted at one corner fails" {
    set vals [lreplace [clean 1.08] 6 6 0.0]
    set p [function::judge [dict create typ [clean 1.20] slow $vals] $supplies $expected]
    assert {[llength $p] == 1} "expected one problem, got: $p"
}
fault "judge: fewer vectors than the model fails" {
    set p [function::judge [dict create typ [lrange [clean 1.20] 0 6] slow [clean 1.08]] $supplies $expected]
    assert {[llength $p] == 1} "expected one problem, got: $p"
}

# Gate runs on damaged inputs: each in its own build folder holding a copy of the product's files.
proc function_case {name body} {
    set d [tl::scratch $name]
    file mkdir $d/cells/$::cell
    file copy -force $::build/cells/$::cell/$::cell.pex.spice $d/cells/$::cell/
    uplevel 1 [list set d $d]
    uplevel 1 $body
}

fault "function gate fails without the extracted netlist" {
    function_case nopex {
        file delete $d/cells/$cell/$cell.pex.spice
        tl::expect_fail "no pex" tclsh $::tl::root/flow/function.tcl -build $d
    }
}
fault "function gate fails on a truncated extracted netlist" {
    function_case cutpex {
        set t [tl::read_file $d/cells/$cell/$cell.pex.spice]
        tl::write_file $d/cells/$cell/$cell.pex.spice [string range $t 0 [expr {[string length $t] / 2}]]
        tl::expect_fail "cut pex" tclsh $::tl::root/flow/function.tcl -build $d
    }
}
fault "function gate fails without the Verilog model" {
    function_case nomodel {
        tl::expect_fail "no model" tclsh $::tl::root/flow/function.tcl -build $d -model $d/none.v
    }
}
fault "function gate fails on a model that gives the wrong function" {
    function_case wrongmodel {
        tl::write_file $d/m.v "module $cell (X, A0, A1, S); output X; input A0, A1, S; assign X = S ? A0 : A1; endmodule\n"
        tl::expect_fail "wrong model" tclsh $::tl::root/flow/function.tcl -build $d -model $d/m.v
    }
}
set ::tl_path $env(PATH)
fault "function gate fails when ngspice is not on PATH" {
    function_case nongspice {
        file mkdir $d/bin
        foreach t {tclsh iverilog vvp} { file link -symbolic $d/bin/$t [auto_execok $t] }
        set env(PATH) $d/bin
        set r [tl::run [auto_execok tclsh] $::tl::root/flow/function.tcl -build $d]
        set env(PATH) $::tl_path
        assert {[lindex $r 0] != 0} "passed without ngspice: [lindex $r 1]"
    }
}
fault "function gate fails with the kit named nokit" {
    function_case nokit {
        file mkdir $d/nokit
        set save $env(PDK_ROOT); set env(PDK_ROOT) $d/nokit
        set r [tl::run tclsh $::tl::root/flow/function.tcl -build $d]
        set env(PDK_ROOT) $save
        assert {[lindex $r 0] != 0} "passed with PDK_ROOT=nokit: [lindex $r 1]"
    }
}
