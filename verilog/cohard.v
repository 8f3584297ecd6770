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
		if (!B & !CI) (A => S) = (0.351938, 0.28653);
		if (!B & CI) (A => S) = (0.34284, 0.391496);
		if (B & !CI) (A => S) = (0.306755, 0.280022);
		if (B & CI) (A => S) = (0.341133, 0.346692);
		if (!A & !CI) (B => S) = (0.336629, 0.280053);
		if (!A & CI) (B => S) = (0.336518, 0.376469);
		if (A & !CI) (B => S) = (0.315661, 0.283617);
		if (A & CI) (B => S) = (0.344816, 0.35549);
		if (!A & !B) (CI => S) = (0.134835, 0.141534);
		if (!A & B) (CI => S) = (0.204938, 0.18169);
		if (A & !B) (CI => S) = (0.204928, 0.181688);
		if (A & B) (CI => S) = (0.13481, 0.140988);
		ifnone (A => S) = (0.351938, 0.391496);
		ifnone (B => S) = (0.344816, 0.376469);
		ifnone (CI => S) = (0.204938, 0.18169);
		if (!B & CI) (A => CO) = (0.173853, 0.156129);
		if (B & !CI) (A => CO) = (0.158269, 0.196491);
		if (!A & CI) (B => CO) = (0.180563, 0.157049);
		if (A & !CI) (B => CO) = (0.156779, 0.201898);
		if (!A & B) (CI => CO) = (0.168997, 0.192621);
		if (A & !B) (CI => CO) = (0.165245, 0.190048);
		ifnone (A => CO) = (0.173853, 0.196491);
		ifnone (B => CO) = (0.180563, 0.201898);
		ifnone (CI => CO) = (0.168997, 0.192621);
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
