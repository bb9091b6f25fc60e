# Planted patch patch.mux_data_swap (tests/patches/mux-data-swap.patch): the mux's data inputs swapped in
# the layout script of a copy of the sources. The copy is rebuilt (netlist, layout, extraction) and the
# function gate and the LVS gate must each fail on it, for the reason the patch plants. The steps run on
# one cell (-cell), so each is handed a scratch folder for its verdict (-scratch COPY/scratch/STEP).
set cell [lindex [spec::cells] 0]

set ::swap_dir ""
proc swapped_copy {} {
    if {$::swap_dir ne ""} { return $::swap_dir }
    set d [tl::source_copy mux-data-swap]
    tl::apply_patch mux-data-swap.patch $d
    foreach step {netlist layout pex} {
        tl::expect_pass "$step on the patched copy" tclsh $d/flow/$step.tcl -root $d -cell $::cell -scratch $d/scratch/$step
    }
    set ::swap_dir $d
    return $d
}

fault "patch.mux_data_swap: the function gate fails on the patched copy" {
    set d [swapped_copy]
    set out [tl::expect_fail "function" tclsh $d/flow/function.tcl -root $d -cell $cell -scratch $d/scratch/function]
    assert {[regexp -line "^VERDICT: fail function $cell: \\S+ vector \\d+: .*the model gives" $out]} "failed for another reason: $out"
    assert {[file exists $d/scratch/function/results/function.fail]} "no verdict under the scratch folder"
}
fault "patch.mux_data_swap: the LVS gate fails on the patched copy" {
    set d [swapped_copy]
    set out [tl::expect_fail "lvs" tclsh $d/flow/lvs.tcl -root $d -cell $cell -parts cell -scratch $d/scratch/lvs]
    assert {[regexp -line "^VERDICT: fail lvs $cell cell: netlists don't match" $out]} "failed for another reason: $out"
    assert {[file exists $d/scratch/lvs/results/lvs.fail]} "no verdict under the scratch folder"
}
