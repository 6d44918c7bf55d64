// d_cosim wrapper for cupchop_ctrl: one input and one output vector, listed MSB first on the
// XSPICE instance, because vlnggen does not keep the order of separate ports.
module cupchop_cosim (
    input  logic [2:0]  pins_in,
    output logic [14:0] pins_out
);

  logic       clk;
  logic       en;
  logic       cmp;
  logic       bias_en;
  logic       cal;
  logic       vg_rst;
  logic       o1_rst;
  logic       out_rst;
  logic       cmp_clk;
  logic       chop;
  logic       blank;
  logic [5:0] trim;
  logic       ready;

  // Instance order: [clk en cmp]
  assign {clk, en, cmp} = pins_in;

  cupchop_ctrl ctrl (
      .clk,
      .en,
      .cmp,
      .bias_en,
      .cal,
      .vg_rst,
      .o1_rst,
      .out_rst,
      .cmp_clk,
      .chop,
      .blank,
      .trim,
      .ready
  );

  // Instance order: [ready trim0 .. trim5 chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk]
  assign pins_out = {ready, trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
                     chop, blank, cal, vg_rst, o1_rst, out_rst, bias_en, cmp_clk};

endmodule
