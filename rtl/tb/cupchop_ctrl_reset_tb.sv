// Unknown output bits of cupchop_ctrl after reset, in a four-state simulator
module cupchop_ctrl_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 125ns;
  localparam int WAKE_EDGES = 280;

  logic       clk = 1'b0;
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

  cupchop_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Comparator
  // cmp stays unknown until the first cmp_clk, as a latch's output would be after power-up.
  real offset = 5.5;

  always @(posedge cmp_clk) cmp <= offset - (real'(trim) - 32.0) > 0.0;

  // Unknown bits at every clk edge
  logic [14:0] outputs;
  bit          checking = 1'b0;
  int          instants = 0;
  int          unknowns = 0;

  assign outputs = {bias_en, cal, vg_rst, o1_rst, out_rst, cmp_clk, chop, blank, trim, ready};

  always @(clk) begin
    int unknown_here;

    if (checking) begin
      #1;
      instants++;
      unknown_here = 0;
      for (int index = 0; index < 15; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_here++;
      if (unknown_here > 0)
        $display("UNKNOWN at %0.1f ns, en %b: %b", $realtime, en, outputs);
      unknowns += unknown_here;
    end
  end

  initial begin
    #100ms;
    $fatal(1, "reset test timed out");
  end

  // en starts unknown and is then driven low. In an event-driven simulator the asynchronous
  // resets act only on that edge.
  initial begin
    #10;
    en = 1'b0;
    checking = 1'b1;
    repeat (4) @(negedge clk);

    #20;
    en = 1'b1;
    repeat (WAKE_EDGES) @(posedge clk);

    #20;
    en = 1'b0;
    repeat (4) @(negedge clk);
    #20;

    $display("reset_unknowns = %0d", unknowns);
    $display("reset test done, %0d instants", instants);
    $finish;
  end

endmodule
