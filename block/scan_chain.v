// Scan-chain block: three scan chains of 8 of the kit's flip-flops with reset and one output
// (sg13g2_dfrbpq_1, no scan input), one chain per scan-input mux topology of the project:
//   chain tg:  etchmux_mux2tg_1   transmission-gate mux
//   chain ci:  etchmux_mux2ci_1   clocked-inverter mux
//   chain aoi: etchmux_mux2aoi_1  AOI-style static mux
// In chain k each flop is fed through that chain's mux:
//   D[i] = TC ? scan_prev[i] : d_k[i],  scan_prev[0] = si_k, scan_prev[i] = q_k[i-1], so_k = q_k[7].
// The three chains share tc, clk and rst_n; each has its own si_k, d_k, q_k and so_k.
// Structural: every instance is a kit or project cell, kept through synthesis by (* keep *).
// The flop has no Q_N: an open output pin has no parasitics and OpenSTA counts it as unannotated.
module etchmux_scan_chain (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       tc,
    input  wire       si_tg,
    input  wire       si_ci,
    input  wire       si_aoi,
    input  wire [7:0] d_tg,
    input  wire [7:0] d_ci,
    input  wire [7:0] d_aoi,
    output wire [7:0] q_tg,
    output wire [7:0] q_ci,
    output wire [7:0] q_aoi,
    output wire       so_tg,
    output wire       so_ci,
    output wire       so_aoi
);
    wire [7:0] mux_tg, mux_ci, mux_aoi;
    wire [7:0] prev_tg  = {q_tg[6:0],  si_tg};
    wire [7:0] prev_ci  = {q_ci[6:0],  si_ci};
    wire [7:0] prev_aoi = {q_aoi[6:0], si_aoi};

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
    endgenerate

    assign so_tg  = q_tg[7];
    assign so_ci  = q_ci[7];
    assign so_aoi = q_aoi[7];
endmodule
