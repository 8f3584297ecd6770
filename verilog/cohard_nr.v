// cohard unringed functional models
// Functional models without timing, specify blocks come with characterisation

`timescale 1ns/10ps

`celldefine
module cohard_inv_1_nr (Y, A);
	output Y;
	input A;

	not (Y, A);
endmodule
`endcelldefine

`celldefine
module cohard_xor2_1_nr (Y, A, B);
	output Y;
	input A, B;

	xor (Y, A, B);
endmodule
`endcelldefine

`celldefine
module cohard_ao21_1_nr (CO, G, P, CI);
	output CO;
	input G, P, CI;
	wire carry;

	and (carry, P, CI);
	or (CO, G, carry);
endmodule
`endcelldefine

// Well and substrate ties, no logic
`celldefine
module cohard_tap_1_nr ();
endmodule
`endcelldefine

// Filler, no logic
`celldefine
module cohard_fill_1_nr ();
endmodule
`endcelldefine
