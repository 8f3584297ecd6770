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
