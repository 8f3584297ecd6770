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
		if (!B & !CI) (A => S) = (0.432658, 0.301355);
		if (!B & CI) (A => S) = (0.36172, 0.47349);
		if (B & !CI) (A => S) = (0.356657, 0.290804);
		if (B & CI) (A => S) = (0.365469, 0.396765);
		if (!A & !CI) (B => S) = (0.410476, 0.291531);
		if (!A & CI) (B => S) = (0.351965, 0.451421);
		if (A & !CI) (B => S) = (0.383939, 0.30606);
		if (A & CI) (B => S) = (0.380646, 0.422948);
		if (!A & !B) (CI => S) = (0.13487, 0.14141);
		if (!A & B) (CI => S) = (0.202849, 0.180879);
		if (A & !B) (CI => S) = (0.202863, 0.18093);
		if (A & B) (CI => S) = (0.134849, 0.140776);
		ifnone (A => S) = (0.432658, 0.47349);
		ifnone (B => S) = (0.410476, 0.451421);
		ifnone (CI => S) = (0.202863, 0.18093);
		if (!B & CI) (A => CO) = (0.448845, 0.293396);
		if (B & !CI) (A => CO) = (0.152642, 0.149022);
		if (!A & CI) (B => CO) = (0.42041, 0.283656);
		if (A & !CI) (B => CO) = (0.156511, 0.153633);
		if (!A & B) (CI => CO) = (0.141402, 0.147151);
		if (A & !B) (CI => CO) = (0.148595, 0.155274);
		ifnone (A => CO) = (0.448845, 0.293396);
		ifnone (B => CO) = (0.42041, 0.283656);
		ifnone (CI => CO) = (0.148595, 0.155274);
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
