// A made-up flip-flop model in the kit's form, for tests/test_functional_cells.py
`timescale 1ns/10ps
`celldefine
module test_dff (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	not (r, delayed_RESET_B);
	ihp_dff_r (IQ, notifier, delayed_CLK, delayed_D, r, 1'b0);
	buf (Q, IQ);

	specify
		if (D == 1'b0)
			(posedge CLK => (Q : D)) = (0.0,0.0);
		ifnone (posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
	endspecify
endmodule
`endcelldefine
