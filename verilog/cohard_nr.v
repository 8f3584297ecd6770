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
