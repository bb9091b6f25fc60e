# Writes the scan-chain block's SDC from the specification's table `sdc` (docs/spec.md, "Block
# constraints"). ORFS reads this file for placement, clock tree and routing, and flow/sta.tcl reads the
# same file for sign-off, so both time the block under one set of constraints.
#   tclsh flow/sdc.tcl -out FILE ?-spec SPEC.md?
# Sourced (tests), it only defines sdc::values and sdc::text.
source [file join [file dirname [info script]] spec.tcl]

namespace eval sdc {
    # Every key the table must carry; a missing or non-numeric value is an error, never a default.
    variable names   {clock_name clock_port}
    variable numbers {clock_period input_delay output_delay input_transition output_load
                      derate_early derate_late}
}

# The sdc table as a dict key -> value, checked.
proc sdc::values {} {
    variable names; variable numbers
    if {![llength [spec::table sdc]]} { error "the specification's sdc table is empty" }
    set v {}
    foreach k $names {
        set x [spec::value sdc $k]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $x]} { error "sdc: $k is not a plain name: '$x'" }
        dict set v $k $x
    }
    foreach k $numbers {
        set x [spec::value sdc $k]
        if {![string is double -strict $x]} { error "sdc: $k is not a number: '$x'" }
        dict set v $k $x
    }
    return $v
}

# The SDC text. The clock port is left out of the input delays; delays are set as both max and min
# (set_input_delay without -max/-min), so hold is checked against the same external delay.
proc sdc::text {} {
    set v [values]
    dict with v {}
    return [join [list \
        "# Written by flow/sdc.tcl from the specification's table sdc (docs/spec.md). Do not edit." \
        "create_clock -name $clock_name -period $clock_period \[get_ports $clock_port\]" \
        "set non_clock_inputs \[lsearch -inline -all -not -exact \[all_inputs\] \[get_ports $clock_port\]\]" \
        "set_input_delay $input_delay -clock $clock_name \$non_clock_inputs" \
        "set_output_delay $output_delay -clock $clock_name \[all_outputs\]" \
        "set_input_transition $input_transition \[all_inputs\]" \
        "set_load $output_load \[all_outputs\]" \
        "set_timing_derate -early $derate_early" \
        "set_timing_derate -late $derate_late" \
        ""] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set out ""
    foreach {k val} $argv {
        switch -- $k {
            -out  { set out $val }
            -spec { spec::set_file $val }
            default { puts stderr "sdc.tcl: unknown option $k"; exit 2 }
        }
    }
    if {$out eq ""} { puts stderr "usage: tclsh flow/sdc.tcl -out FILE ?-spec SPEC.md?"; exit 2 }
    if {[catch {set text [sdc::text]} msg]} { puts stderr "sdc.tcl: $msg"; exit 1 }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts -nonewline $fh $text; close $fh
    puts "sdc.tcl: wrote $out"
}
