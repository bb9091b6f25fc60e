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
# A cell that always drives (three_state "-" in the pins table) is simulated as one transient run per
# corner, the vectors one after another, the output loaded with 5 fF.
# A three-state cell (spec::cell_function's three_state names an input that, at 1, turns the output off):
# the model must give z in exactly the vectors where that input is 1 and the function's 0 or 1 in the
# others (else the gate fails on the model). Each vector is simulated as a DC operating point, twice: the
# output loaded by a resistor of function_pull_kohm (the spec's three_state table) to VDD, and by the same
# resistor to VSS, each copy in the same deck with its inputs tied to the rails. Enabled (the model gives 0
# or 1), the output must read the model's value against either resistor; disabled (the model gives z), it
# must follow the resistor (1 pulled to VDD, 0 pulled to VSS) and the magnitude of the current through the
# output (a 0 V source between the cell's output and the resistor) must be at or under
# function_three_state_current_max_na, in every disabled vector at every corner. A DC point, not a
# transient: the node between the two off devices of a disabled stack settles through off devices only,
# slowly, and a transient read at the end of a vector would take its charging current for the cell's
# leakage.
# The report build/reports/function/function.md lists every vector of every cell at every corner (each
# resistor of a three-state cell): the output, its reading, the model's value, the current, the verdict.
# Usage: tclsh flow/function.tcl ?-cell C? ?-model FILE? ?-spec FILE? ?-root DIR? ?-build DIR? ?-scratch DIR?
#   -cell, -model and -spec FILE (another specification than docs/spec.md) narrow the check: the
#   verdict goes under -scratch DIR (or a -build other than the repository's build/), never
#   build/results (gate::opts).
# Sourced by another script (the tests call function::judge and function::judge_three_state), it only
# defines the procs; run as a script, function::main runs.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval function {}

# The output and the inputs of a cell: spec::cell_function's; an error when it names no input.
proc function::pins {cell} {
    set f [spec::cell_function $cell]
    if {![llength [dict get $f inputs]]} { error "cell $cell: the function '[dict get $f expr]' has no input" }
    return [list [dict get $f output] [dict get $f inputs]]
}

# Expected outputs from the Verilog model: a list of 0, 1 (or z, a three-state cell while disabled), one
# per vector; vector k sets input i to bit i of k.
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
    set ts [three_state $cell]
    set bits {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        if {![regexp -line "^VEC $k (\[01xz\])$" $log -> b]} { error "the model printed no output for vector $k" }
        if {$ts eq ""} {
            if {$b ni {0 1}} { error "the model gives '$b' for vector $k" }
        } else {
            # A three-state cell: z exactly where the three_state input is 1 (the spec's enable sense).
            set off [expr {($k >> [lsearch -exact $inputs $ts]) & 1}]
            if {$off && $b ne "z"} {
                error "the model gives '$b' for vector $k ([state_text $inputs $k]), a disabled state ($ts = 1): a three-state model gives z there"
            }
            if {!$off && $b ni {0 1}} {
                error "the model gives '$b' for vector $k ([state_text $inputs $k]), an enabled state ($ts = 0): it must give 0 or 1 there"
            }
        }
        lappend bits $b
    }
    return $bits
}

# The three_state input of a cell (spec::cell_function), "" for an output that always drives.
proc function::three_state {cell} {
    return [dict get [spec::cell_function $cell] three_state]
}

# Vector K of INPUTS as text: "A=0 TE_B=1" (input i takes bit i of K).
proc function::state_text {inputs k} {
    set i 0
    return [join [lmap p $inputs { set t "$p=[expr {($k >> $i) & 1}]"; incr i; set t }] " "]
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

# The rails a three-state cell's output is pulled to, each by its own copy of the cell, in this order.
namespace eval function { variable pulls {VDD VSS} }

# The function gate's resistor (ohm): the spec's three_state table, function_pull_kohm (unit kohm).
proc function::pull_ohm {} {
    set v [spec::value three_state function_pull_kohm]
    set unit [spec::value three_state function_pull_kohm unit]
    if {$unit ne "kohm"} { error "the spec's three_state table gives function_pull_kohm in '$unit', not kohm" }
    if {![string is double -strict $v] || $v <= 0} { error "the spec's three_state table: function_pull_kohm '$v' is not a positive number" }
    return [expr {$v * 1e3}]
}

# The limit on a disabled output's current (nA): function_three_state_current_max_na of the limits table.
proc function::current_max_na {} {
    set unit [spec::value limits function_three_state_current_max_na unit]
    if {$unit ne "nA"} { error "the spec's limit function_three_state_current_max_na is in '$unit', not nA" }
    return [spec::limit function_three_state_current_max_na]
}

# The ngspice deck of a three-state cell at CORNER: one copy of the cell per vector and pull, its inputs
# tied to the rails (input i to bit i of the vector), its output through a 0 V source (the current
# measured) to a node that a resistor of pull_ohm ties to the pull's rail; one DC operating point (a
# two-point sweep of a source that drives nothing else, read at its first point) solves every copy.
proc function::deck_three_state {cell pex corner rundir} {
    variable pulls
    lassign [pins $cell] out inputs
    set row [spec::row corners $corner]
    set vdd [dict get $row supply_v]
    set n [llength $inputs]
    set r [pull_ohm]
    set ports [spec::value pins $cell ports]
    set d "* function of $cell at $corner: every vector, the output pulled to [join $pulls { and to }] by [format %g $r] ohm\n"
    append d ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib [dict get $row model_section]\n"
    append d ".include $pex\n.temp [dict get $row temp_c]\n"
    append d "VVDD VDD 0 $vdd\nVVSS VSS 0 0\n"
    for {set k 0} {$k < (1 << $n)} {incr k} {
        foreach pull $pulls {
            set tag "v${k}_$pull"
            set nodes {}
            foreach p $ports {
                set i [lsearch -exact $inputs $p]
                if {$p eq $out} {
                    lappend nodes ${tag}_pin
                } elseif {$i >= 0} {
                    lappend nodes [expr {(($k >> $i) & 1) ? "VDD" : "VSS"}]
                } else {
                    lappend nodes $p
                }
            }
            append d "* vector $k ([state_text $inputs $k]), pulled to $pull\n"
            append d "X$tag [join $nodes { }] $cell\n"
            append d "Vi$tag ${tag}_pin ${tag}_out 0\n"
            append d "Rp$tag ${tag}_out $pull [format %g $r]\n"
        }
    }
    append d "Vfunction_point function_point 0 0\n.dc Vfunction_point 0 1 1\n"
    for {set k 0} {$k < (1 << $n)} {incr k} {
        foreach pull $pulls {
            set tag "v${k}_$pull"
            append d ".measure dc vout_$tag FIND v(${tag}_out) AT=0\n"
            append d ".measure dc iout_$tag FIND i(Vi$tag) AT=0\n"
        }
    }
    append d ".end\n"
    set f [file join $rundir $cell.$corner.sp]
    set fh [open $f w]; puts -nonewline $fh $d; close $fh
    return $f
}

# A three-state deck's results: {VDD {volts {...} amps {...}} VSS {...}}, one value per vector (amps: the
# current out of the cell's output into the resistor).
proc function::measured_three_state {log nvec} {
    variable pulls
    set out {}
    foreach pull $pulls {
        foreach {what key} {vout volts iout amps} {
            set vals {}
            for {set k 0} {$k < $nvec} {incr k} {
                set name [string tolower "${what}_v${k}_$pull"]
                # A finite number only (Tcl reads "nan" and "inf" as doubles).
                if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> v] || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
                    error "ngspice printed no [expr {$what eq "vout" ? "output voltage" : "output current"}] for vector $k pulled to $pull"
                }
                lappend vals $v
            }
            dict set out $pull $key $vals
        }
    }
    return $out
}

# The verdict on a three-state cell: MEAS is a dict corner -> the measured_three_state dict, SUPPLIES a
# dict corner -> supply, EXPECTED the model's values (0, 1 or z) and INPUTS the cell's inputs (to name
# each vector). Enabled (0 or 1): the output reads the model's value with either resistor. Disabled (z):
# it reads 1 pulled to VDD and 0 pulled to VSS, and |current| <= current_max_na. Returns a list of
# problems (empty = pass), each naming the corner, the vector and the resistor. Undecided fails.
proc function::judge_three_state {meas supplies expected inputs} {
    variable pulls
    set lo [spec::limit function_low_max_frac]
    set hi [spec::limit function_high_min_frac]
    set imax [current_max_na]
    set problems {}
    dict for {corner bypull} $meas {
        set vdd [dict get $supplies $corner]
        foreach pull $pulls {
            if {![dict exists $bypull $pull]} { lappend problems "$corner: no run with the output pulled to $pull"; continue }
            set vals [dict get $bypull $pull volts]
            set amps [dict get $bypull $pull amps]
            if {[llength $vals] != [llength $expected] || [llength $amps] != [llength $expected]} {
                lappend problems "$corner pulled to $pull: [llength $vals] output voltages and [llength $amps] currents simulated, the model has [llength $expected] vectors"
                continue
            }
            set k 0
            foreach v $vals i $amps e $expected {
                if {$v <= $lo * $vdd} { set got 0 } elseif {$v >= $hi * $vdd} { set got 1 } else { set got x }
                set where "$corner vector $k ([state_text $inputs $k]) pulled to $pull"
                if {$e eq "z"} {
                    set want [expr {$pull eq "VDD" ? 1 : 0}]
                    if {$got ne $want} { lappend problems "$where: output [format %.3f $v] V reads '$got', disabled (the model gives z) it must follow the resistor to $want" }
                    set na [expr {abs($i) * 1e9}]
                    if {$na > $imax} { lappend problems "$where: disabled, the output's current is [format %.3f $na] nA, over function_three_state_current_max_na ($imax nA)" }
                } elseif {$got ne $e} {
                    lappend problems "$where: output [format %.3f $v] V reads '$got', the model gives $e"
                }
                incr k
            }
        }
    }
    return $problems
}

# The greatest |current| of a disabled output in MEAS (as judge_three_state takes it): {nA corner vector
# pull}, nA -1 when no vector is disabled.
proc function::greatest_disabled_current {meas expected} {
    variable pulls
    set best [list -1 "" "" ""]
    dict for {corner bypull} $meas {
        foreach pull $pulls {
            if {![dict exists $bypull $pull]} continue
            set k 0
            foreach i [dict get $bypull $pull amps] e $expected {
                if {$e eq "z" && $i ne ""} {
                    set na [expr {abs($i) * 1e9}]
                    if {$na > [lindex $best 0]} { set best [list $na $corner $k $pull] }
                }
                incr k
            }
        }
    }
    return $best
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

# The report's rows of one cell: {corner vector inputs load volts reads model nA verdict}, one per vector
# (and per resistor for a three-state cell); a row's verdict is the judge's problems that name its
# vector (and resistor), or "pass". SIM is the judge's input: corner -> volts (MEAS for a three-state
# cell, corner -> {VDD|VSS {volts amps}}).
proc function::report_rows {cell sim supplies expected problems} {
    variable pulls
    lassign [pins $cell] out inputs
    set lo [spec::limit function_low_max_frac]
    set hi [spec::limit function_high_min_frac]
    set ts [three_state $cell]
    set rows {}
    dict for {corner data} $sim {
        set vdd [dict get $supplies $corner]
        if {$ts eq ""} {
            set runs [list [list "5 fF" $data {}]]
        } else {
            set runs {}
            foreach p $pulls {
                if {![dict exists $data $p]} continue
                lappend runs [list "[format %g [expr {[pull_ohm] / 1e3}]] kohm to $p" [dict get $data $p volts] [dict get $data $p amps]]
            }
        }
        foreach run $runs {
            lassign $run load vals amps
            set k 0
            foreach v $vals e $expected {
                if {$v eq ""} break
                if {$v <= $lo * $vdd} { set got 0 } elseif {$v >= $hi * $vdd} { set got 1 } else { set got x }
                set i [lindex $amps $k]
                set na [expr {$i eq "" ? "-" : [format %.4f [expr {abs($i) * 1e9}]]}]
                set prefix [expr {$ts eq "" ? "$corner vector $k:" : "$corner vector $k ([state_text $inputs $k]) pulled to [lindex $load end]:"}]
                set mine [lmap p $problems { if {[string first $prefix $p] == 0} { string range $p [string length $prefix] end } else continue }]
                lappend rows [list $corner $k [state_text $inputs $k] $load [format %.4f $v] $got $e $na \
                    [expr {[llength $mine] ? "FAIL:[join $mine {;}]" : "pass"}]]
                incr k
            }
        }
    }
    return $rows
}

# Writes the report (build/reports/function/function.md, or under the scratch folder): a section per cell.
proc function::write_report {sections} {
    set f [file join [gate::reports function] function.md]
    set t "# Function after extraction\n\nWritten by flow/function.tcl: every vector of every cell judged, at every corner. An output reads\n"
    append t "0 at or below function_low_max_frac of the supply, 1 at or above function_high_min_frac, x between.\n"
    append t "A three-state cell's vectors are DC operating points with the output pulled to each rail by the\n"
    append t "three_state table's function_pull_kohm; |current| is the current through its output, judged in\n"
    append t "its disabled vectors (model z) against function_three_state_current_max_na.\n"
    foreach {cell rows} $sections {
        append t "\n## $cell\n\n| corner | vector | inputs | load | output (V) | reads | model | \\|current\\| (nA) | verdict |\n|---|---|---|---|---|---|---|---|---|\n"
        foreach r $rows { append t "| [join $r { | }] |\n" }
    }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    return $f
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
    set any_three_state 0
    foreach cell $cells {
        if {[catch {pins $cell} err]} { gate::fail function $err }
        if {[catch {three_state $cell} ts]} { gate::fail function $ts }
        if {$ts ne ""} { set any_three_state 1 }
    }
    foreach lim {function_low_max_frac function_high_min_frac} {
        if {[catch {spec::limit $lim} err]} { gate::fail function $err }
    }
    if {$any_three_state} {
        if {[catch {pull_ohm; current_max_na} err]} { gate::fail function $err }
    }
    foreach t {ngspice iverilog vvp} { gate::require_tool function $t }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        gate::fail function "the kit ihp-sg13g2 is not under PDK_ROOT"
    }
    set model [expr {[dict exists $o model] ? [dict get $o model] : [file join $root lib etchmux_stdcell.v]}]
    gate::require_file function $model
    set details {}
    set failed {}
    set sections {}
    set judged 0
    foreach cell $cells {
        set pex [gate::require_file function [file join [dict get $o build] cells $cell $cell.pex.spice]]
        set rundir [file join [dict get $o build] function $cell]
        file delete -force $rundir; file mkdir $rundir
        # A cell that cannot be judged (its model or a simulation fails) fails; the other cells still run,
        # and the verdict names every failure in the order of the cells.
        if {[catch {expected $cell $model $rundir} exp]} { lappend failed "$cell: $exp"; continue }
        set ts [three_state $cell]
        set sim {}
        set bad ""
        foreach corner $corners {
            puts "function: $cell at $corner: [llength $exp] vectors[expr {$ts eq "" ? "" : ", the output pulled to [join $function::pulls { and to }]"}] ([clock format [clock seconds] -format %T])"
            flush stdout
            if {[catch {
                if {$ts eq ""} {
                    set deck [deck $cell $pex $corner $rundir]
                    dict set sim $corner [measured [ngspice $deck $rundir] [llength $exp]]
                } else {
                    set deck [deck_three_state $cell $pex $corner $rundir]
                    dict set sim $corner [measured_three_state [ngspice $deck $rundir] [llength $exp]]
                }
            } err]} { set bad "$cell $corner: $err"; break }
        }
        if {$bad ne ""} { lappend failed $bad; continue }
        if {$ts eq ""} {
            set problems [judge $sim $supplies $exp]
            set runs 1
        } else {
            lassign [pins $cell] out inputs
            set problems [judge_three_state $sim $supplies $exp $inputs]
            set runs [llength $function::pulls]
        }
        lappend sections $cell [report_rows $cell $sim $supplies $exp $problems]
        if {[llength $problems]} { lappend failed "$cell: [join $problems {; }]"; continue }
        incr judged [expr {[llength $exp] * [llength $corners] * $runs}]
        if {$ts eq ""} {
            lappend details "$cell: [llength $exp] vectors match the model at [join [dict keys $sim] {, }]"
        } else {
            lassign [greatest_disabled_current $sim $exp] na c k p
            lappend details "$cell: [llength $exp] vectors match the model at [join [dict keys $sim] {, }], the output pulled to\
                [join $function::pulls { and to }] by [format %g [expr {[pull_ohm] / 1e3}]] kohm; the greatest disabled output\
                current [format %.3f $na] nA ($c vector $k pulled to $p; limit [current_max_na] nA)"
        }
    }
    set report [write_report $sections]
    if {[llength $failed]} { gate::fail function "[join $failed {; }] (every vector judged: $report)" }
    gate::pass function "[join $details {; }] ($judged outputs judged)"
}

if {[info script] eq $::argv0} { function::main $argv }
