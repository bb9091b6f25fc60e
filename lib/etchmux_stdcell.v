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

`celldefine
module etchmux_einv_1 (Z, A, TE_B);
	output Z;
	input A, TE_B;

	// Function: Z = !A; high impedance while TE_B = 1 (the spec's three_state input)
	notif0 (Z, A, TE_B);

	specify
		// related_pin A, negative_unate
		(A => Z) = (0.205358, 0.168318);
		// related_pin TE_B: three_state_enable, negative_unate (cell_rise Z->1, cell_fall Z->0), and
		// three_state_disable, positive_unate (cell_rise 0->Z, cell_fall 1->Z): (01, 10, 0z, z1, 1z, z0), 01 and 10 as z1 and z0
		(TE_B => Z) = (0.197977, 0.18601, 0.0730701, 0.197977, 0.0224671, 0.18601);
	endspecify
endmodule
`endcelldefine

`celldefine
module etchmux_einv_2 (Z, A, TE_B);
	output Z;
	input A, TE_B;

	// Function: Z = !A; high impedance while TE_B = 1 (the spec's three_state input)
	notif0 (Z, A, TE_B);

	specify
		// related_pin A, negative_unate
		(A => Z) = (0.19993, 0.164262);
		// related_pin TE_B: three_state_enable, negative_unate (cell_rise Z->1, cell_fall Z->0), and
		// three_state_disable, positive_unate (cell_rise 0->Z, cell_fall 1->Z): (01, 10, 0z, z1, 1z, z0), 01 and 10 as z1 and z0
		(TE_B => Z) = (0.197059, 0.202144, 0.0871335, 0.197059, 0.0263076, 0.202144);
	endspecify
endmodule
`endcelldefine
