# Step "function": every input vector of each cell, simulated by ngspice on the Magic parasitic
# netlist (build/cells/C/C.pex.spice) at every corner of the specification, must give the output that
# the cell's Verilog model (lib/etchmux_stdcell.v, the committed view) gives in Icarus Verilog.
# An output counts as 0 at or below function_low_max_frac of the supply and as 1 at or above
# function_high_min_frac; anything between is undecided, and undecided fails.
# The set judged is cells x corners x vectors, from the specification: the cells of the pins table
# (gate::cells), the corners of the corners table (gate::corners; either table empty fails), and every
# input state of each cell's inputs (2^inputs vectors; the inputs are those of spec::cell_function:
# every port but VDD, VSS and the function's output). A model or a simulation that gives fewer vectors
# than that fails.
# Usage: tclsh flow/function.tcl ?-cell C? ?-model FILE? ?-spec FILE? ?-root DIR? ?-build DIR? ?-scratch DIR?
#   -cell, -model and -spec FILE (another specification than docs/spec.md) narrow the check: the
#   verdict goes under -scratch DIR (or a -build other than the repository's build/), never
#   build/results (gate::opts).
# Sourced by another script (the tests call function::judge), it only defines the procs; run as a
# script, function::main runs.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval function {}

# The output and the inputs of a cell: spec::cell_function's; an error when it names no input.
proc function::pins {cell} {
    set f [spec::cell_function $cell]
    if {![llength [dict get $f inputs]]} { error "cell $cell: the function '[dict get $f expr]' has no input" }
    return [list [dict get $f output] [dict get $f inputs]]
}

# Expected outputs from the Verilog model: a list of 0/1/x, one per vector; vector k sets input i to
# bit i of k.
proc function::expected {cell model rundir} {
    lassign [pins $cell] out inputs
    set n [llength $inputs]
    set tb [file join $rundir tb_$cell.v]
    set fh [open $tb w]
    puts $fh "`timescale 1ns/1ps\nmodule tb;"
    puts $fh "  reg \[[expr {$n - 1}]:0\] v; wire y; integer k;"
    set conns [list ".$out\(y)"]
    set i 0
    foreach p $inputs { lappend conns ".$p\(v\[$i\])"; incr i }
    puts $fh "  $cell dut ([join $conns {, }]);"
    puts $fh "  initial begin for (k = 0; k < [expr {1 << $n}]; k = k + 1) begin v = k; #10 \$display(\"VEC %0d %b\", k, y); end \$finish; end"
    puts $fh "endmodule"
    close $fh
    set sim [file join $rundir tb_$cell.vvp]
    lassign [gate::run iverilog -g2012 -o $sim $tb $model] code log
    if {$code != 0} { error "iverilog failed on $model: $log" }
    lassign [gate::run vvp -n $sim] code log
    if {$code != 0} { error "vvp failed: $log" }
    set bits {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        if {![regexp -line "^VEC $k (\[01xz\])$" $log -> b]} { error "the model printed no output for vector $k" }
        if {$b ni {0 1}} { error "the model gives '$b' for vector $k" }
        lappend bits $b
    }
    return $bits
}

# The ngspice deck: the vectors one after another, 2 ns each, output loaded with 5 fF; the output is
# measured at the end of each vector.
proc function::deck {cell pex corner rundir} {
    lassign [pins $cell] out inputs
    set row [spec::row corners $corner]
    set vdd [dict get $row supply_v]
    set n [llength $inputs]
    set period 2e-9
    set d "* function of $cell at $corner\n"
    append d ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib [dict get $row model_section]\n"
    append d ".include $pex\n.temp [dict get $row temp_c]\n.option minbreak=1e-15\n"
    append d "VVDD VDD 0 $vdd\nVVSS VSS 0 0\n"
    set i 0
    foreach p $inputs {
        set pts {}
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set v [expr {(($k >> $i) & 1) * $vdd}]
            set t0 [expr {$k * $period}]
            lappend pts [format "%.4g %g" [expr {$t0 + 20e-12}] $v] [format "%.4g %g" [expr {($k + 1) * $period}] $v]
        }
        append d "V$p $p 0 PWL(0 0 [join $pts { }])\n"
        incr i
    }
    set ports [spec::value pins $cell ports]
    append d "Xdut $ports $cell\n"
    append d "Cload $out 0 5f\n"
    append d ".tran 5p [expr {(1 << $n) * $period}]\n"
    for {set k 0} {$k < (1 << $n)} {incr k} {
        append d ".measure tran vec$k FIND v($out) AT=[format %.4g [expr {($k + 1) * $period - 50e-12}]]\n"
    }
    append d ".end\n"
    set f [file join $rundir $cell.$corner.sp]
    set fh [open $f w]; puts -nonewline $fh $d; close $fh
    return $f
}

# ngspice in its own folder with the kit's .spiceinit (OSDI models) and one thread.
proc function::ngspice {deck rundir} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} { error "the kit's .spiceinit is missing: $init" }
    set fh [open $init]; set text [read $fh]; close $fh
    set fh [open [file join $rundir .spiceinit] w]; puts $fh $text; puts $fh "set num_threads=1"; close $fh
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    set here [pwd]; cd $rundir
    lassign [gate::run ngspice -b [file tail $deck]] code log
    cd $here
    set fh [open [file rootname $deck].log w]; puts $fh $log; close $fh
    if {$code != 0} { error "ngspice exit $code on $deck: [string range $log end-600 end]" }
    return $log
}

proc function::measured {log nvec} {
    set vals {}
    for {set k 0} {$k < $nvec} {incr k} {
        if {![regexp -line "^vec$k\\s*=\\s*(\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "ngspice printed no value for vector $k"
        }
        lappend vals $v
    }
    return $vals
}

# The verdict on one cell: volts is a dict corner -> list of output voltages, supplies a dict corner ->
# supply, expected the model's bits. Returns a list of problems (empty = pass). Undecided fails.
proc function::judge {volts supplies expected} {
    set lo [spec::limit function_low_max_frac]
    set hi [spec::limit function_high_min_frac]
    set problems {}
    dict for {corner vals} $volts {
        set vdd [dict get $supplies $corner]
        if {[llength $vals] != [llength $expected]} {
            lappend problems "$corner: [llength $vals] vectors simulated, the model has [llength $expected]"
            continue
        }
        set k 0
        foreach v $vals e $expected {
            if {$v <= $lo * $vdd} { set got 0 } elseif {$v >= $hi * $vdd} { set got 1 } else { set got x }
            if {$got ne $e} { lappend problems "$corner vector $k: output [format %.3f $v] V reads '$got', the model gives $e" }
            incr k
        }
    }
    return $problems
}

proc function::main {argv} {
    set o [gate::opts $argv {model spec}]
    set root [dict get $o root]
    # The set judged, from the specification, before any tool runs.
    set cells [gate::cells $o]
    set corners [gate::corners]
    set supplies {}
    foreach corner $corners {
        if {[catch {
            set row [spec::row corners $corner]
            foreach col {supply_v model_section temp_c} {
                if {![dict exists $row $col]} { error "the specification's corners table has no column $col" }
            }
            set v [dict get $row supply_v]
            if {![string is double -strict $v] || $v <= 0} { error "corner $corner: supply_v '$v' is not a positive number" }
        } err]} { gate::fail function $err }
        dict set supplies $corner $v
    }
    foreach cell $cells {
        if {[catch {pins $cell} err]} { gate::fail function $err }
    }
    foreach lim {function_low_max_frac function_high_min_frac} {
        if {[catch {spec::limit $lim} err]} { gate::fail function $err }
    }
    foreach t {ngspice iverilog vvp} { gate::require_tool function $t }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        gate::fail function "the kit ihp-sg13g2 is not under PDK_ROOT"
    }
    set model [expr {[dict exists $o model] ? [dict get $o model] : [file join $root lib etchmux_stdcell.v]}]
    gate::require_file function $model
    set details {}
    set judged 0
    foreach cell $cells {
        set pex [gate::require_file function [file join [dict get $o build] cells $cell $cell.pex.spice]]
        set rundir [file join [dict get $o build] function $cell]
        file delete -force $rundir; file mkdir $rundir
        if {[catch {expected $cell $model $rundir} exp]} { gate::fail function "$cell: $exp" }
        set volts {}
        foreach corner $corners {
            puts "function: $cell at $corner: [llength $exp] vectors ([clock format [clock seconds] -format %T])"
            flush stdout
            if {[catch {
                set deck [deck $cell $pex $corner $rundir]
                dict set volts $corner [measured [ngspice $deck $rundir] [llength $exp]]
            } err]} { gate::fail function "$cell $corner: $err" }
        }
        set problems [judge $volts $supplies $exp]
        if {[llength $problems]} { gate::fail function "$cell: [join $problems {; }]" }
        incr judged [expr {[llength $exp] * [llength $corners]}]
        lappend details "$cell: [llength $exp] vectors match the model at [join [dict keys $volts] {, }]"
    }
    gate::pass function "[join $details {; }] ($judged outputs judged)"
}

if {[info script] eq $::argv0} { function::main $argv }
