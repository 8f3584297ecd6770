// adder4 exhaustive testbench

`timescale 1ns/1ps
module adder4_tb;
	reg [3:0] a, b;
	reg ci;
	wire [3:0] s;
	wire co;
	reg [4:0] expected;
	integer vector, errors;

	adder4 dut (.s(s), .co(co), .a(a), .b(b), .ci(ci));

	// Apply all 512 input combinations and compare with a + b + ci
	initial begin
		errors = 0;
		for (vector = 0; vector < 512; vector = vector + 1) begin
			{a, b, ci} = vector;
			expected = a + b + ci;
			#5;
			if ({co, s} !== expected) begin
				if (errors < 10)
					$display("adder4_tb: a=%0d b=%0d ci=%0d gives %0d, expected %0d",
						a, b, ci, {co, s}, expected);
				errors = errors + 1;
			end
		end
		if (errors == 0)
			$display("adder4_tb: PASS 512 vectors");
		else
			$display("adder4_tb: FAIL %0d of 512 vectors", errors);
		$finish;
	end
endmodule
