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

# The cells whose layout script (cells/C/C.tcl) the patch changes, read from its "+++ b/" lines.
proc patched_cells {} {
    set t [tl::read_file [file join $::tl::root tests patches mux-data-swap.patch]]
    return [lmap {- c} [regexp -all -inline -line {^\+\+\+ b/cells/(\S+)/\1\.tcl\s*$} $t] { set c }]
}

# The patched copy, rebuilt once for every mux cell the patch touches (shared by the cases).
set ::swap_dir ""
proc swapped_copy {} {
    if {$::swap_dir ne ""} { return $::swap_dir }
    set d [tl::source_copy mux-data-swap]
    tl::apply_patch mux-data-swap.patch $d
    set cells [lmap c [mux_cells] { if {$c in [patched_cells]} { set c } else continue }]
    if {![llength $cells]} { error "the patch touches the script of no mux cell of the pins table" }
    foreach step {netlist layout pex} {
        tl::expect_pass "$step on the patched copy" tclsh $d/flow/$step.tcl -root $d -cell $cells -scratch $d/scratch/$step
    }
    set ::swap_dir $d
    return $d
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
