# Scan-chain block

`scan_chain.v` is a structural scan chain: 8 of the kit's flip-flops with reset (sg13g2_dfrbpq_1), each
fed through the project's `etchmux_mux2tg_1` as its scan-input mux (D = TC ? previous Q : d). `config.mk`
is its ORFS design configuration (platform ihp-sg13g2); its SDC is written from the specification's
table `sdc` by `flow/sdc.tcl`. `tclsh flow/block.tcl` (gate `block`) runs ORFS as one make into
`build/block/orfs/`, then the kit's KLayout DRC (density rules off) and LVS (deep mode, against the
routed block's CDL with the kit's and the project's subcircuits appended) on copies of `6_final.gds`, then
`flow/sta.tcl`: OpenSTA at each corner of the specification with the kit's Liberty files under
`$PDK_ROOT/ihp-sg13g2` and the project's, the SPEF that OpenRCX extracted, judged by the limits
`block_*` of the specification; its report is `build/reports/block/timing.md`.

ORFS places, sizes and routes with its platform's copies of the kit's views (their Liberty is an older
revision than the kit's own); the sign-off STA reads the kit's own Liberty files. Both corners are timed
with the one SPEF that OpenRCX extracts with the platform's `rcx_patterns.rules` (it holds one model):
the slow corner has slow cells on nominal wires.
