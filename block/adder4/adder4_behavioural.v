// 4-bit adder for the kit's cells

module adder4 (s, co, a, b, ci);
	output [3:0] s;
	output co;
	input [3:0] a, b;
	input ci;

	assign {co, s} = a + b + ci;
endmodule
