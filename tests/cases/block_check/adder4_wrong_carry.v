// adder4 with bit 2 fed the carry of bit 0, a deliberate wiring fault for the block check tests

module adder4 (s, co, a, b, ci);
	output [3:0] s;
	output co;
	input [3:0] a, b;
	input ci;

	wire c1, c2, c3;
	wire p3, a3_n, b3_n, g3_n, g3;

	// Bits 0 to 2 in full adders
	cohard_fa_1 bit0 (.S(s[0]), .CO(c1), .A(a[0]), .B(b[0]), .CI(ci));
	cohard_fa_1 bit1 (.S(s[1]), .CO(c2), .A(a[1]), .B(b[1]), .CI(c1));
	cohard_fa_1 bit2 (.S(s[2]), .CO(c3), .A(a[2]), .B(b[2]), .CI(c1));

	// Bit 3 as propagate, generate and carry gates
	cohard_xor2_1 propagate3 (.Y(p3), .A(a[3]), .B(b[3]));
	cohard_xor2_1 sum3 (.Y(s[3]), .A(p3), .B(c3));

	// Generate a3 & b3 as the complement of ~a3 | ~b3, with the AO21's P and CI tied
	cohard_inv_1 invert_a3 (.Y(a3_n), .A(a[3]));
	cohard_inv_1 invert_b3 (.Y(b3_n), .A(b[3]));
	cohard_ao21_1 nand3 (.CO(g3_n), .G(a3_n), .P(b3_n), .CI(b3_n));
	cohard_inv_1 generate3 (.Y(g3), .A(g3_n));

	cohard_ao21_1 carry3 (.CO(co), .G(g3), .P(p3), .CI(c3));
endmodule
