# Planted patch patch.mux_data_swap (tests/patches/mux-data-swap.patch): the mux's data inputs swapped in
# the layout script of each mux cell, in a copy of the sources. The copy is rebuilt (netlist, layout,
# extraction) and, for EACH mux cell of the pins table (a cell whose function is a select, OUT = S ? A :
# B), the function gate and the LVS gate must each fail on it, for the reason the patch plants: one case
# per cell and gate, so a miss on one cell is listed alone. A mux cell whose script the patch does not
# touch fails its cases (the patch plants nothing there). The steps run on one cell each (-cell), so each
# is handed a scratch folder for its verdict (-scratch COPY/scratch/STEP_CELL).

# The mux cells of the pins table: those whose function is "OUT = SEL ? IN1 : IN0".
proc mux_cells {} {
    set muxes {}
    foreach c [spec::cells] {
        if {[regexp {^\s*\w+\s*\?\s*\w+\s*:\s*\w+\s*$} [dict get [spec::cell_function $c] expr]]} { lappend muxes $c }
    }
    return $muxes
}

# The cells whose file of extension EXT (tcl: the layout script, sch: the schematic) the planted patch PATCH
# (a file of tests/patches/) changes, read from its "+++ b/cells/C/C.EXT" lines.
proc patch_cells {patch ext} {
    set t [tl::read_file [file join $::tl::root tests patches $patch]]
    return [lmap {- c} [regexp -all -inline -line "^\\+\\+\\+ b/cells/(\\S+)/\\1\\.$ext\\s*\$" $t] { set c }]
}
proc patched_cells {} { return [patch_cells mux-data-swap.patch tcl] }

# A copy of the sources with PATCH applied, its netlist, layout and extraction rebuilt for CELLS (those
# cells of the pins table the patch plants in); made once per patch and shared by its cases. WHAT names
# the cells for the error when CELLS is empty.
array set ::patched_dirs {}
proc patched_copy {patch cells what} {
    if {[info exists ::patched_dirs($patch)]} { return $::patched_dirs($patch) }
    set d [tl::source_copy [file rootname $patch]]
    tl::apply_patch $patch $d
    if {![llength $cells]} { error "the patch plants in no $what of the pins table" }
    foreach step {netlist layout pex} {
        tl::expect_pass "$step on the patched copy" tclsh $d/flow/$step.tcl -root $d -cell $cells -scratch $d/scratch/$step
    }
    set ::patched_dirs($patch) $d
    return $d
}
proc swapped_copy {} {
    return [patched_copy mux-data-swap.patch [lmap c [mux_cells] { if {$c in [patched_cells]} { set c } else continue }] "mux cell (layout script)"]
}

# An error unless the patch has a hunk for cell C's layout script.
proc require_patched {c} {
    if {$c ni [patched_cells]} { fail "the patch has no hunk for cells/$c/$c.tcl: nothing is planted in $c" }
}

set muxes [mux_cells]
if {![llength $muxes]} {
    fault "patch.mux_data_swap: the pins table names a mux cell" { fail "no cell of the pins table has a select function" }
}
foreach c $muxes {
    fault "patch.mux_data_swap: $c: the function gate fails on the patched copy" [list apply {{c} {
        require_patched $c
        set d [swapped_copy]
        set s $d/scratch/function_$c
        set out [tl::expect_fail "function" tclsh $d/flow/function.tcl -root $d -cell $c -scratch $s]
        assert {[regexp -line "^VERDICT: fail function $c: \\S+ vector \\d+: .*the model gives" $out]} "failed for another reason: $out"
        assert {[file exists $s/results/function.fail]} "no verdict under the scratch folder"
    }} $c]
    fault "patch.mux_data_swap: $c: the LVS gate fails on the patched copy" [list apply {{c} {
        require_patched $c
        set d [swapped_copy]
        set s $d/scratch/lvs_$c
        set out [tl::expect_fail "lvs" tclsh $d/flow/lvs.tcl -root $d -cell $c -parts cell -scratch $s]
        assert {[regexp -line "^VERDICT: fail lvs $c cell: netlists don't match" $out]} "failed for another reason: $out"
        assert {[file exists $s/results/lvs.fail]} "no verdict under the scratch folder"
    }} $c]
}

# Planted patch patch.tristate_enable (tests/patches/tristate-enable-sense.patch): the enable sense of each
# tri-state cell inverted, in a copy of the sources, in BOTH its schematic (cells/C/C.sch) and its layout
# script (cells/C/C.tcl): the output stack's NMOS enable device gated by TE_B and its PMOS enable device by
# the internal inverted enable, so that Z = !A while TE_B = 1 and floats while TE_B = 0. The layout still
# matches the schematic, so LVS passes on the copy (a gate case per cell shows it); the function gate,
# which judges the extracted netlist against the Verilog model (z while TE_B = 1), is the check that must
# fail on it, for EACH three-state cell of the pins table (a cell with a three_state input): one case per
# cell, naming the vector and the resistor, so that a miss on one cell is listed alone. A three-state cell
# whose schematic or layout script the patch does not touch fails its cases (nothing planted there).

# The three-state cells of the pins table: spec::cell_function's three_state is an input.
proc three_state_cells {} {
    return [lmap c [spec::cells] { if {[dict get [spec::cell_function $c] three_state] ne ""} { set c } else continue }]
}
proc enable_patched {ext} { return [patch_cells tristate-enable-sense.patch $ext] }
proc require_enable_patched {c} {
    foreach ext {sch tcl} {
        if {$c ni [enable_patched $ext]} { fail "the patch has no hunk for cells/$c/$c.$ext: its enable sense is not inverted there" }
    }
}
proc enable_copy {} {
    return [patched_copy tristate-enable-sense.patch \
        [lmap c [three_state_cells] { if {$c in [enable_patched sch] && $c in [enable_patched tcl]} { set c } else continue }] \
        "three-state cell (schematic and layout script both)"]
}

set ts_cells [three_state_cells]
if {![llength $ts_cells]} {
    fault "patch.tristate_enable: the pins table names a three-state cell" { fail "no cell of the pins table has a three_state input" }
}
foreach c $ts_cells {
    fault "patch.tristate_enable: $c: the function gate fails on the patched copy" [list apply {{c} {
        require_enable_patched $c
        set d [enable_copy]
        set s $d/scratch/function_$c
        set out [tl::expect_fail "function" tclsh $d/flow/function.tcl -root $d -cell $c -scratch $s]
        # Enabled (TE_B = 0) the patched cell floats: pulled to the rail opposite the model's value, the
        # output reads that rail; the verdict names the vector and the resistor.
        assert {[regexp -line "^VERDICT: fail function $c: \\S+ vector \\d+ \\(\[^)]*TE_B=0\[^)]*\\) pulled to (VDD|VSS): output \\S+ V reads '\[01]', the model gives \[01]" $out]} "failed for another reason: $out"
        assert {[file exists $s/results/function.fail]} "no verdict under the scratch folder"
    }} $c]
    gate "patch.tristate_enable: $c: the LVS gate passes on the patched copy (the schematic and the layout agree; only the function gate sees the planted bug)" [list apply {{c} {
        require_enable_patched $c
        set d [enable_copy]
        set s $d/scratch/lvs_$c
        set out [tl::expect_pass "lvs" tclsh $d/flow/lvs.tcl -root $d -cell $c -parts "cell wrapper" -scratch $s]
        assert {[regexp -line "^VERDICT: pass lvs" $out]} "no pass verdict: $out"
    }} $c]
}
