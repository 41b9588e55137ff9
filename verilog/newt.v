// Functional models of the newt-tally cells, written by hand. Specify blocks come with the Liberty.
`timescale 1ns/10ps

`celldefine
module newt_and2_1 (A, B, X, X_N);

	input A, B;
	output X, X_N;

	and (X, A, B);
	nand (X_N, A, B);

endmodule
`endcelldefine
