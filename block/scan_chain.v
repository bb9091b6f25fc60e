// Scan-chain block: three scan chains of 8 of the kit's flip-flops with reset and one output
// (sg13g2_dfrbpq_1, no scan input), one chain per scan-input mux topology of the project, and an 8-bit
// test bus driven by the project's tri-state inverters:
//   chain tg:  etchmux_mux2tg_1   transmission-gate mux
//   chain ci:  etchmux_mux2ci_1   clocked-inverter mux
//   chain aoi: etchmux_mux2aoi_1  AOI-style static mux
//   bus obs:   etchmux_einv_1 and etchmux_einv_2, two drivers on each bit
// In chain k each flop is fed through that chain's mux:
//   D[i] = TC ? scan_prev[i] : d_k[i],  scan_prev[0] = si_k, scan_prev[i] = q_k[i-1], so_k = q_k[7].
// The three chains share tc, clk and rst_n; each has its own si_k, d_k, q_k and so_k.
//
// Test bus: each bit obs[i] is one net with two drivers, one of each drive, enabled one at a time:
//   obs[i] = !q_tg[i]  through etchmux_einv_1 (TE_B = off_1) while the select is 0
//   obs[i] = !q_ci[i]  through etchmux_einv_2 (TE_B = off_2) while the select is 1
// The select obs_sel is registered by a kit flop (sel_q, reset to 0) and the two TE_B lines are decoded
// from obs_sel and sel_q by kit cells:
//   off_1 = obs_sel | sel_q      (sg13g2_or2_1):   einv_1 on only while obs_sel = 0 and sel_q = 0
//   off_2 = !(obs_sel & sel_q)   (sg13g2_nand2_1): einv_2 on only while obs_sel = 1 and sel_q = 1
// No input state of the two gates turns both on (both need sel_q = obs_sel, at opposite values). When
// obs_sel changes, the driver that was on turns off at once (its TE_B rises with obs_sel) and the other
// turns on one clock edge later (when sel_q takes the new value): for one clock cycle no driver is on
// and the bus keeps its last value on its capacitance only. No bus holder is placed on obs: the kit's
// sg13g2_sighold (a weak latch on its one pin SH) has a greater leakage in the kit's Liberty than an
// etchmux_einv_1 in the project's, is dont_use there and in ORFS's platform, and each obs bit feeds only
// the block's output port, so a holder belongs with the logic that reads the bus (block/README.md).
// The two TE_B lines could both be low only in a glitch, if obs_sel and sel_q changed at nearly the
// same instant so that the two gates saw them change in opposite orders: obs_sel changes the
// specification's input delay after a clock edge, sel_q the flop's clock-to-output delay after one, and
// no check of the flow judges the margin. The sign-off timing (flow/sta.tcl) times obs_sel -> sel_q and
// the paths through TE_B -> Z to the bus outputs; it does not check contention. The block gate's bus
// check tries every state of obs_sel and sel_q (block/README.md).
// Structural: every instance is a kit or project cell, kept through synthesis by (* keep *).
// flow/block.tcl flattens this file with Yosys into the netlist ORFS reads (two drivers on one net
// fail the check of ORFS's own synthesis).
// The flop has no Q_N: an open output pin has no parasitics and OpenSTA counts it as unannotated.
module etchmux_scan_chain (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       tc,
    input  wire       si_tg,
    input  wire       si_ci,
    input  wire       si_aoi,
    input  wire       obs_sel,
    input  wire [7:0] d_tg,
    input  wire [7:0] d_ci,
    input  wire [7:0] d_aoi,
    output wire [7:0] q_tg,
    output wire [7:0] q_ci,
    output wire [7:0] q_aoi,
    output wire       so_tg,
    output wire       so_ci,
    output wire       so_aoi,
    output wire [7:0] obs
);
    wire [7:0] mux_tg, mux_ci, mux_aoi;
    wire [7:0] prev_tg  = {q_tg[6:0],  si_tg};
    wire [7:0] prev_ci  = {q_ci[6:0],  si_ci};
    wire [7:0] prev_aoi = {q_aoi[6:0], si_aoi};
    wire sel_q, off_1, off_2;

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : tg
            (* keep *) etchmux_mux2tg_1 scan_mux (
                .A0(d_tg[i]), .A1(prev_tg[i]), .S(tc), .X(mux_tg[i])
            );
            (* keep *) sg13g2_dfrbpq_1 flop (
                .CLK(clk), .D(mux_tg[i]), .RESET_B(rst_n), .Q(q_tg[i])
            );
        end
        for (i = 0; i < 8; i = i + 1) begin : ci
            (* keep *) etchmux_mux2ci_1 scan_mux (
                .A0(d_ci[i]), .A1(prev_ci[i]), .S(tc), .X(mux_ci[i])
            );
            (* keep *) sg13g2_dfrbpq_1 flop (
                .CLK(clk), .D(mux_ci[i]), .RESET_B(rst_n), .Q(q_ci[i])
            );
        end
        for (i = 0; i < 8; i = i + 1) begin : aoi
            (* keep *) etchmux_mux2aoi_1 scan_mux (
                .A0(d_aoi[i]), .A1(prev_aoi[i]), .S(tc), .X(mux_aoi[i])
            );
            (* keep *) sg13g2_dfrbpq_1 flop (
                .CLK(clk), .D(mux_aoi[i]), .RESET_B(rst_n), .Q(q_aoi[i])
            );
        end
        for (i = 0; i < 8; i = i + 1) begin : bus
            (* keep *) etchmux_einv_1 drv1 (.A(q_tg[i]), .TE_B(off_1), .Z(obs[i]));
            (* keep *) etchmux_einv_2 drv2 (.A(q_ci[i]), .TE_B(off_2), .Z(obs[i]));
        end
    endgenerate

    (* keep *) sg13g2_dfrbpq_1 sel_flop (.CLK(clk), .D(obs_sel), .RESET_B(rst_n), .Q(sel_q));
    (* keep *) sg13g2_or2_1 off_1_gate (.A(obs_sel), .B(sel_q), .X(off_1));
    (* keep *) sg13g2_nand2_1 off_2_gate (.A(obs_sel), .B(sel_q), .Y(off_2));

    assign so_tg  = q_tg[7];
    assign so_ci  = q_ci[7];
    assign so_aoi = q_aoi[7];
endmodule
