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
		if (!B) (A => Y) = (0.180015, 0.164169);
		if (B) (A => Y) = (0.135098, 0.120682);
		if (!A) (B => Y) = (0.166734, 0.158634);
		if (A) (B => Y) = (0.139332, 0.121735);
	endspecify
endmodule
`endcelldefine

`celldefine
module cohard_ao21_1 (CO, G, P, CI);
	output CO;
	input G, P, CI;

	assign CO = G | (P & CI);

	specify
		if (!P & !CI | !P & CI | P & !CI) (G => CO) = (0.152698, 0.161431);
		if (!G & CI) (P => CO) = (0.142075, 0.152874);
		if (!G & P) (CI => CO) = (0.137315, 0.143978);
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
		if (!B & !CI | B & CI) (A => S) = (0.432658, 0.396765);
		if (!B & CI | B & !CI) (A => S) = (0.36172, 0.47349);
		if (!A & !CI | A & CI) (B => S) = (0.410509, 0.422981);
		if (!A & CI | A & !CI) (B => S) = (0.383979, 0.451494);
		if (!A & !B | A & B) (CI => S) = (0.134845, 0.141398);
		if (!A & B | A & !B) (CI => S) = (0.202848, 0.180926);
		if (!B & CI | B & !CI) (A => CO) = (0.448845, 0.293396);
		if (!A & CI | A & !CI) (B => CO) = (0.420362, 0.283706);
		if (!A & B | A & !B) (CI => CO) = (0.148587, 0.155273);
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
