// cohard functional models
// Functional models without timing, specify blocks come with characterisation

`timescale 1ns/10ps

`celldefine
module cohard_inv_1 (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine

`celldefine
module cohard_xor2_1 (Y, A, B);
	output Y;
	input A, B;

	xor (Y, A, B);
endmodule
`endcelldefine

`celldefine
module cohard_ao21_1 (CO, G, P, CI);
	output CO;
	input G, P, CI;
	wire carry;

	and (carry, P, CI);
	or (CO, G, carry);
endmodule
`endcelldefine

`celldefine
module cohard_fa_1 (S, CO, A, B, CI);
	output S, CO;
	input A, B, CI;
	wire pair, half, carry;

	xor (S, A, B, CI);
	and (pair, A, B);
	xor (half, A, B);
	and (carry, half, CI);
	or (CO, pair, carry);
endmodule
`endcelldefine

// Well and substrate ties, no logic
`celldefine
module cohard_tap_1 ();
endmodule
`endcelldefine

// Rings only, no logic
`celldefine
module cohard_fill_1 ();
endmodule
`endcelldefine
