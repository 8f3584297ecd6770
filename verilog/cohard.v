// cohard cell models, written by char/verilog.tcl from cohard_typ_1p20V_25C.lib, do not edit
// Specify delays are the Liberty tables at 0.0966 ns input transition and 0.0234 pF load

`timescale 1ns/1ps

`celldefine
module cohard_inv_1 (Y, A);
	output Y;
	input A;

	assign Y = ~A;

	specify
		(A => Y) = (0.083005, 0.082601);
	endspecify
endmodule
`endcelldefine

`celldefine
module cohard_xor2_1 (Y, A, B);
	output Y;
	input A, B;

	assign Y = A ^ B;

	specify
		if (!B) (A => Y) = (0.18004, 0.164166);
		if (B) (A => Y) = (0.135066, 0.12068);
		if (!A) (B => Y) = (0.166753, 0.158629);
		if (A) (B => Y) = (0.139289, 0.121731);
		ifnone (A => Y) = (0.18004, 0.164166);
		ifnone (B => Y) = (0.166753, 0.158629);
	endspecify
endmodule
`endcelldefine

`celldefine
module cohard_ao21_1 (CO, G, P, CI);
	output CO;
	input G, P, CI;

	assign CO = G | (P & CI);

	specify
		if (!P & !CI) (G => CO) = (0.148611, 0.142906);
		if (!P & CI) (G => CO) = (0.152698, 0.161431);
		if (P & !CI) (G => CO) = (0.145635, 0.153365);
		if (!G & CI) (P => CO) = (0.142075, 0.152874);
		if (!G & P) (CI => CO) = (0.137315, 0.143978);
		ifnone (G => CO) = (0.152698, 0.161431);
		ifnone (P => CO) = (0.142075, 0.152874);
		ifnone (CI => CO) = (0.137315, 0.143978);
	endspecify
endmodule
`endcelldefine

`celldefine
module cohard_fa_1 (S, CO, A, B, CI);
	output S, CO;
	input A, B, CI;

	assign S = A ^ B ^ CI;
	assign CO = (A & B) | (CI & (A ^ B));

	specify
		if (!B & !CI) (A => S) = (0.356433, 0.288555);
		if (!B & CI) (A => S) = (0.345167, 0.395723);
		if (B & !CI) (A => S) = (0.313498, 0.285285);
		if (B & CI) (A => S) = (0.346935, 0.353025);
		if (!A & !CI) (B => S) = (0.341635, 0.282378);
		if (!A & CI) (B => S) = (0.339066, 0.381174);
		if (A & !CI) (B => S) = (0.320891, 0.287594);
		if (A & CI) (B => S) = (0.349189, 0.360259);
		if (!A & !B) (CI => S) = (0.134829, 0.141432);
		if (!A & B) (CI => S) = (0.205314, 0.181558);
		if (A & !B) (CI => S) = (0.205326, 0.181552);
		if (A & B) (CI => S) = (0.134805, 0.140805);
		ifnone (A => S) = (0.356433, 0.395723);
		ifnone (B => S) = (0.349189, 0.381174);
		ifnone (CI => S) = (0.205326, 0.181558);
		if (!B & CI) (A => CO) = (0.17495, 0.157169);
		if (B & !CI) (A => CO) = (0.164114, 0.159364);
		if (!A & CI) (B => CO) = (0.182032, 0.158415);
		if (A & !CI) (B => CO) = (0.16305, 0.161469);
		if (!A & B) (CI => CO) = (0.169253, 0.156983);
		if (A & !B) (CI => CO) = (0.165579, 0.154213);
		ifnone (A => CO) = (0.17495, 0.159364);
		ifnone (B => CO) = (0.182032, 0.161469);
		ifnone (CI => CO) = (0.169253, 0.156983);
	endspecify
endmodule
`endcelldefine

`celldefine
module cohard_tap_1 ();
endmodule
`endcelldefine

`celldefine
module cohard_fill_1 ();
endmodule
`endcelldefine
