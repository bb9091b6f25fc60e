// etchmux_stdcell: behavioural models of the etchmux-compare cells (flow/verilog.tcl).
// Functions from the specification's pins table. Specify delays from etchmux_stdcell_typ_1p20V_25C.lib: each (rise, fall)
// pair is the timing group's cell_rise and cell_fall at index_1[1], index_2[1] (0-based; 0.0966 ns
// input slew, 0.0234 pF load for drive 1). VDD and VSS are left out, as in the kit's Verilog models.
`timescale 1ns/1ps

`celldefine
module etchmux_mux2tg_1 (X, A0, A1, S);
	output X;
	input A0, A1, S;

	// Function: X = S ? A1 : A0
	assign X = S ? A1 : A0;

	specify
		// related_pin A0, positive_unate
		(A0 => X) = (0.191824, 0.202828);
		// related_pin A1, positive_unate
		(A1 => X) = (0.195535, 0.212548);
		// related_pin S, positive_unate, when (!A0 * A1)
		if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.179747, 0.190527);
		// related_pin S, non_unate, no when (the greatest over the states)
		ifnone (S => X) = (0.210525, 0.218071);
		// related_pin S, negative_unate, when (A0 * !A1)
		if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.210525, 0.218071);
	endspecify
endmodule
`endcelldefine

`celldefine
module etchmux_mux2ci_1 (X, A0, A1, S);
	output X;
	input A0, A1, S;

	// Function: X = S ? A1 : A0
	assign X = S ? A1 : A0;

	specify
		// related_pin A0, positive_unate
		(A0 => X) = (0.218907, 0.239001);
		// related_pin A1, positive_unate
		(A1 => X) = (0.215387, 0.23891);
		// related_pin S, positive_unate, when (!A0 * A1)
		if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.195684, 0.210247);
		// related_pin S, non_unate, no when (the greatest over the states)
		ifnone (S => X) = (0.242425, 0.263252);
		// related_pin S, negative_unate, when (A0 * !A1)
		if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.242425, 0.263252);
	endspecify
endmodule
`endcelldefine

`celldefine
module etchmux_mux2aoi_1 (X, A0, A1, S);
	output X;
	input A0, A1, S;

	// Function: X = S ? A1 : A0
	assign X = S ? A1 : A0;

	specify
		// related_pin A0, positive_unate
		(A0 => X) = (0.231015, 0.248307);
		// related_pin A1, positive_unate
		(A1 => X) = (0.201506, 0.214849);
		// related_pin S, positive_unate, when (!A0 * A1)
		if (A0 == 1'b0 && A1 == 1'b1) (S => X) = (0.19726, 0.209655);
		// related_pin S, non_unate, no when (the greatest over the states)
		ifnone (S => X) = (0.250397, 0.264705);
		// related_pin S, negative_unate, when (A0 * !A1)
		if (A0 == 1'b1 && A1 == 1'b0) (S => X) = (0.250397, 0.264705);
	endspecify
endmodule
`endcelldefine
