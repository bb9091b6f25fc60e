// Scan-chain block: 8 of the kit's flip-flops with reset and one output (sg13g2_dfrbpq_1, no scan input),
// each fed through the project's transmission-gate mux etchmux_mux2tg_1 as its scan-input mux:
//   D[i] = TC ? scan_prev[i] : d[i],  scan_prev[0] = si, scan_prev[i] = q[i-1], so = q[7].
// Structural: every instance is a kit or project cell, kept through synthesis by (* keep *).
// The flop has no Q_N: an open output pin has no parasitics and OpenSTA counts it as unannotated.
module etchmux_scan_chain (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       tc,
    input  wire       si,
    input  wire [7:0] d,
    output wire [7:0] q,
    output wire       so
);
    wire [7:0] mux_out;
    wire [7:0] scan_prev = {q[6:0], si};

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            (* keep *) etchmux_mux2tg_1 scan_mux (
                .A0(d[i]), .A1(scan_prev[i]), .S(tc), .X(mux_out[i])
            );
            (* keep *) sg13g2_dfrbpq_1 flop (
                .CLK(clk), .D(mux_out[i]), .RESET_B(rst_n), .Q(q[i])
            );
        end
    endgenerate

    assign so = q[7];
endmodule
