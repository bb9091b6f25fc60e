# The netlist step (flow/netlist.tcl), and what every cell sign-off step (netlist, pex, function, drc,
# lvs, portorder, uniqueness) judges: the set comes from the specification, so a copy of the sources
# whose docs/spec.md has one table emptied fails the step, for that reason, for every table the step
# reads; and an unknown -cell name stops each step with exit 2, naming the known cells, and leaves every
# result untouched.
# The copies are made by tl::source_copy; each step of a copy runs with -root COPY -build SCRATCH, the
# scratch build holding copies of the main build's products the step reads, so that the table is the
# only thing missing.
source [file join $::tl::root tests signoff_lib.tcl]

# A copy of the sources whose docs/spec.md keeps table TABLE's header and loses its rows; an error when
# the table had no row to remove.
proc emptied_copy {name table} {
    set d [tl::source_copy $name]
    tl::empty_table [file join $d docs spec.md] $table
    return $d
}

# Runs the copy's step SCRIPT with -root COPY -build B ARGS; it must fail with a VERDICT: fail line of its
# gate whose reason matches PATTERN (so::copy_expect_fail), and write that fail under B/results.
proc copy_step_fails {d b script pattern args} {
    set out [so::copy_expect_fail $d $pattern $script -build $b {*}$args]
    set gate [file rootname $script]
    if {![file exists [file join $b results $gate.fail]]} { error "no $b/results/$gate.fail written: $out" }
    return $out
}

# The build products each step reads, copied into its scratch build.
set products {
    netlist {} pex mag function pex.spice drc gds lvs {gds cdl lef} portorder {cdl lef} uniqueness gds
}
# The tables each step reads, and the reason the step must give when the table has no row. The limits
# table: the step names the first limit it reads.
set reasons {
    netlist   {pins {pins table lists no cell}}
    pex       {pins {pins table lists no cell} kit_cells {kit_cells table lists no built kit cell}
               limits {table 'limits' has no row 'pex_net_cap_rel'}}
    function  {pins {pins table lists no cell} corners {corners table lists no corner}
               limits {table 'limits' has no row 'function_low_max_frac'}}
    drc       {pins {pins table lists no cell} limits {table 'limits' has no row 'drc_errors_max'}}
    lvs       {pins {pins table lists no cell} corners {portorder: .*corners table lists no corner}}
    portorder {pins {pins table lists no cell} corners {corners table lists no corner}}
    uniqueness {pins {pins table lists no cell} limits {table 'limits' has no row 'kit_equal_cells_max'}}
}
# lvs reads the corners table through its port-order part (flow/portorder.tcl, the Liberty of each
# corner); that part alone is run, the LVS decks take seconds each and read no table.
set extra_args {lvs,corners {-parts portorder}}

# A scratch build holding copies of the products STEP reads (every cell of the main build's spec).
proc step_build {name step} {
    set b [tl::scratch $name]
    foreach c $so::cells { foreach e [dict get $::products $step] { so::put $b $c $e [so::product $e $c] } }
    return $b
}

gate "netlist gate passed on the product in this build" {
    set f [file join $::tl::build results netlist]
    if {![file exists $f.pass]} { fail "build/results/netlist.pass missing: [expr {[file exists $f.fail] ? [tl::read_file $f.fail] : {not run}}]" }
}

gate "netlist: an unedited copy of the sources passes, both netlists of every cell written" {
    set d [tl::source_copy netlist_copy]
    set b [tl::scratch netlist_copy_build]
    lassign [tl::run [info nameofexecutable] [file join $d flow netlist.tcl] -root $d -build $b] code out
    if {$code != 0 || ![file exists [file join $b results netlist.pass]]} { fail "exit $code: $out" }
    foreach c $so::cells {
        foreach e {cdl spice} {
            set f [file join $b cells $c $c.$e]
            if {![file exists $f] || [file size $f] == 0} { fail "no $f" }
        }
    }
}

dict for {step tables} $reasons {
    foreach {table reason} $tables {
        set extra [expr {[dict exists $extra_args $step,$table] ? [dict get $extra_args $step,$table] : {}}]
        fault "$step: the spec's $table table emptied fails the step ($reason)" [list apply {{step table reason extra} {
            set d [emptied_copy ${step}_no_$table $table]
            set b [step_build ${step}_no_${table}_build $step]
            copy_step_fails $d $b $step.tcl $reason {*}$extra
        }} $step $table $reason $extra]
    }
}

fault "pex: a kit_cells table whose rows are all 'not built' fails the step" {
    set d [tl::source_copy pex_kit_none]
    set f [file join $d docs spec.md]
    set t [tl::read_file $f]
    set n [regsub -all -line {^(\| sg13g2_\S+ (?:\| [^|]+ )+\| )built \|$} $t {\1not built |} t]
    assert {$n >= 1} "no built kit_cells row found in the copy's spec"
    tl::write_file $f $t
    copy_step_fails $d [step_build pex_kit_none_build pex] pex.tcl {kit_cells table lists no built kit cell \([0-9]+ row}
}

# A port added to the spec's pins row that the schematic does not have: both netlists disagree with it.
fault "netlist: a port in the spec's pins table that the schematic lacks fails, naming both lists" {
    set d [tl::source_copy netlist_extra_port]
    set f [file join $d docs spec.md]
    set ports [spec::value pins $so::cell ports]
    set t [tl::read_file $f]
    set n [regsub -line "^(\\| $so::cell \\| )[string map {" " "\\s+"} $ports]( \\|)" $t "\\1$ports NOPORT\\2" t]
    assert {$n == 1} "the pins row of $so::cell was not found in the copy's spec"
    tl::write_file $f $t
    copy_step_fails $d [tl::scratch netlist_extra_port_build] netlist.tcl \
        "\\.subckt $so::cell has ports \\{$ports\\}, the specification's pins table \\{$ports NOPORT\\}"
}

# ---- An unknown -cell name: every step stops with exit 2, names the known cells, writes no result ----

set steps {netlist pex function drc lvs portorder uniqueness}
gate "every cell sign-off step: an unknown -cell name stops it (exit 2), names the known cells, leaves every result untouched" {
    set known [join $so::cells {, }]
    set product [file join $::tl::build results]
    set before [so::results_snapshot $product]
    foreach step $::steps {
        # With a scratch folder: the name is refused before anything runs.
        set s [tl::scratch unknown_$step]
        lassign [so::step $step.tcl -cell doesnotexist -scratch $s] code out
        if {$code != 2} { fail "$step -cell doesnotexist -scratch: exit $code, not 2: $out" }
        if {![regexp "unknown cell\\(s\\) doesnotexist: the specification's pins table has [string map {. \\.} $known]" $out]} {
            fail "$step: the message does not name the known cells ($known): $out"
        }
        if {![string match "*no result written*" $out]} { fail "$step: no 'no result written' line: $out" }
        if {[llength [glob -nocomplain -directory $s/results *]]} { fail "$step wrote [glob -directory $s/results *]" }
        # A scratch build holding a result of every step: none of them is touched.
        set b [tl::scratch unknown_${step}_build]
        foreach g $::steps { tl::write_file [file join $b results $g.pass] "kept\n" }
        set held [so::results_snapshot [file join $b results]]
        lassign [so::step $step.tcl -cell doesnotexist -build $b] code out
        if {$code != 2 || ![regexp "unknown cell.*doesnotexist.*pins table has" $out]} { fail "$step -build scratch: exit $code: $out" }
        if {[so::results_snapshot [file join $b results]] ne $held} { fail "$step changed the results of its -build folder" }
        # Without a scratch folder, on the product's build: stopped before the name is even looked at.
        lassign [so::step $step.tcl -cell doesnotexist] code out
        if {$code != 2 || ![string match "*give -scratch DIR*" $out]} { fail "$step -cell without -scratch: exit $code: $out" }
    }
    set after [so::results_snapshot $product]
    if {$after ne $before} {
        set changed [lmap k [lsort -unique [concat [dict keys $before] [dict keys $after]]] {
            if {[dict exists $before $k] && [dict exists $after $k] && [dict get $before $k] eq [dict get $after $k]} continue
            set k }]
        fail "build/results changed: $changed"
    }
}

# ---- -spec: a specification other than the repository's narrows the check ----

gate "every cell sign-off step: -spec FILE without a scratch folder stops it (exit 2) and writes no result; with a scratch build folder the verdict goes there" {
    set product [file join $::tl::build results]
    set before [so::results_snapshot $product]
    set d [tl::scratch spec_narrowing]
    file copy -force [file join $::tl::root docs spec.md] $d/spec.md
    foreach step $::steps {
        lassign [so::step $step.tcl -spec $d/spec.md] code out
        if {$code != 2 || ![string match "*-spec*give -scratch DIR*" $out] || ![string match "*no result written*" $out]} {
            fail "$step -spec without a scratch folder: exit $code: [string range $out end-600 end]"
        }
    }
    # One step run to its verdict in a scratch build folder (netlist: about a second).
    set s [tl::scratch spec_narrowing_build]
    lassign [so::step netlist.tcl -spec $d/spec.md -build $s] code out
    if {$code != 0 || ![file exists $s/results/netlist.pass]} { fail "netlist -spec -build scratch: exit $code, no $s/results/netlist.pass: $out" }
    if {[so::results_snapshot $product] ne $before} { fail "build/results changed" }
}
