// Power-up of the synthesised cupchop_ctrl from harmful flip-flop states, in Icarus
// The gate-level netlist (scripts/synth_ctrl.sh, renamed cupchop_ctrl_gates by
// rtl/tb/run_powerup_gates.sh) runs on the kit cells' Verilog models beside the RTL. Before each
// wake the bench holds the ten flip-flops of benches/powerup_circuit.spice in the states that
// benches/powerup.sp forces (step counter at its ready count 186, synchroniser at 11) while
// en_late is low, and lets go 24 ns before en_late rises, as that deck does. en_late must then
// have cleared them, and the wake must follow the RTL edge for edge: ready only after calibration
// ends, at its edge, with the trim code of the SAR.
module cupchop_ctrl_powerup_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 125ns;
  // en_late rises this long after a clk edge, and the forced states let go this long before
  localparam realtime LATE = 20.3ns;
  localparam realtime LET_GO = 24ns;
  localparam realtime HELD = 500ns;

  // Wake sequence, as in rtl/tb/cupchop_ctrl_tb.sv: ready after 189 gated clock edges
  localparam int READY_EDGE = 40 + 6 * 8 + 1 + 1 + 96 + 3;
  localparam int WAKE_EDGES = READY_EDGE + 24;
  localparam int TRIM_MID = 32;
  localparam int FORCED_STEP = 186;

  logic clk = 1'b0;
  logic en_late = 1'bx;
  logic cmp = 1'b0;

  // gate-level controller
  logic       bias_en, cal, vg_rst, o1_rst, out_rst, cmp_clk, chop, blank, ready;
  logic [5:0] trim;

  cupchop_ctrl_gates gates (
      clk, en_late, cmp, bias_en, cal, vg_rst, o1_rst, out_rst, cmp_clk, chop, blank,
      trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], ready
  );

  // RTL reference, with the same inputs
  logic       r_bias_en, r_cal, r_vg_rst, r_o1_rst, r_out_rst, r_cmp_clk, r_chop, r_blank, r_ready;
  logic [5:0] r_trim;

  cupchop_ctrl rtl (
      .clk(clk), .en(en_late), .cmp(cmp), .bias_en(r_bias_en), .cal(r_cal), .vg_rst(r_vg_rst),
      .o1_rst(r_o1_rst), .out_rst(r_out_rst), .cmp_clk(r_cmp_clk), .chop(r_chop),
      .blank(r_blank), .trim(r_trim), .ready(r_ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // G1 and comparator: the sign of the offset less (trim - 32) trim steps, read by the gates
  real offset = 0.0;

  always @(posedge cmp_clk) cmp <= offset - (real'(trim) - real'(TRIM_MID)) > 0.0;

  // Reference count of gated clock edges since en_late rose
  int edges = 0;

  always @(posedge clk or posedge en_late or negedge en_late)
    if (en_late !== 1'b1) edges = 0;
    else if (clk) edges++;

  `include "sar_reference.svh"

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // The ten flip-flops of the power-up deck, held and let go
  task automatic hold_harmful();
    force gates.\bit_cycle[0] = FORCED_STEP[0];
    force gates.\bit_cycle[1] = FORCED_STEP[1];
    force gates.\bit_cycle[2] = FORCED_STEP[2];
    force gates.\step[3] = FORCED_STEP[3];
    force gates.\step[4] = FORCED_STEP[4];
    force gates.\step[5] = FORCED_STEP[5];
    force gates.\step[6] = FORCED_STEP[6];
    force gates.\step[7] = FORCED_STEP[7];
    force gates.\release_sync[0] = 1'b1;
    force gates.\release_sync[1] = 1'b1;
  endtask

  task automatic let_go();
    release gates.\bit_cycle[0] ;
    release gates.\bit_cycle[1] ;
    release gates.\bit_cycle[2] ;
    release gates.\step[3] ;
    release gates.\step[4] ;
    release gates.\step[5] ;
    release gates.\step[6] ;
    release gates.\step[7] ;
    release gates.\release_sync[0] ;
    release gates.\release_sync[1] ;
  endtask

  function automatic logic [9:0] held_bits();
    return {gates.\release_sync[1] , gates.\release_sync[0] , gates.\step[7] , gates.\step[6] ,
            gates.\step[5] , gates.\step[4] , gates.\step[3] , gates.\bit_cycle[2] ,
            gates.\bit_cycle[1] , gates.\bit_cycle[0] };
  endfunction

  // One power-up wake: forced states, en_late after a clk edge of the given level, then the wake
  real ready_after_cal_min = 0.0;
  int  timed_wakes = 0;

  task automatic wake(real offset_steps, bit after_rising);
    logic [14:0] got, want;
    realtime cal_fell, ready_rose;
    int code;

    offset = offset_steps;
    en_late = 1'b0;
    hold_harmful();
    #HELD;
    if (held_bits() !== {2'b11, FORCED_STEP[7:0]})
      fail($sformatf("forced states read %b", held_bits()));

    // en_late rises LATE after the next clk edge of the chosen direction
    if (after_rising) @(posedge clk);
    else @(negedge clk);
    #(LATE - LET_GO + PERIOD);
    let_go();
    #(LET_GO - 0.1ns);
    if (held_bits() !== 10'b0) fail($sformatf("forced states not cleared before en_late: %b", held_bits()));
    #0.1ns;
    en_late = 1'b1;

    cal_fell = 0;
    ready_rose = 0;
    code = -1;
    while (edges < WAKE_EDGES) begin
      @(negedge clk);
      got = {bias_en, cal, vg_rst, o1_rst, out_rst, cmp_clk, chop, blank, trim, ready};
      want = {r_bias_en, r_cal, r_vg_rst, r_o1_rst, r_out_rst, r_cmp_clk, r_chop, r_blank, r_trim,
              r_ready};
      if (got !== want) fail($sformatf("edge %0d: gates %b, RTL %b", edges, got, want));
      if (ready === 1'b1 && ready_rose == 0) begin
        ready_rose = $realtime;
        code = trim;
        if (edges != READY_EDGE) fail($sformatf("ready after %0d edges, not %0d", edges, READY_EDGE));
        if (cal_fell == 0) fail("ready before calibration ended");
      end
      if (cal === 1'b0 && cal_fell == 0 && edges > 3) cal_fell = $realtime;
    end

    if (ready_rose == 0) fail("ready never rose");
    else if (cal_fell > 0) begin
      if (timed_wakes == 0 || (ready_rose - cal_fell) / 1000.0 < ready_after_cal_min)
        ready_after_cal_min = (ready_rose - cal_fell) / 1000.0;
      timed_wakes++;
    end
    if (code != expected_code(offset_steps))
      fail($sformatf("trim %0d for an offset of %0.2f steps, not %0d", code, offset_steps,
                     expected_code(offset_steps)));
    $display("wake: offset %0.2f steps, en_late after a %0s clk edge, trim %0d, ready %0.3f us after calibration",
             offset_steps, after_rising ? "rising" : "falling", code, (ready_rose - cal_fell) / 1000.0);
  endtask

  initial begin
    #1ns;
    en_late = 1'b0;
    // both ends of the trim range, beyond each end, and codes on both sides of the middle
    wake(5.5, 1'b1);
    wake(-0.4, 1'b0);
    wake(0.6, 1'b1);
    wake(-31.7, 1'b0);
    wake(31.3, 1'b1);
    wake(-40.0, 1'b0);
    wake(45.0, 1'b1);
    wake(-17.2, 1'b0);
    $display("wakes = 8");
    $display("failures = %0d", failures);
    // the smallest margin over the wakes, printed only when every wake gave one
    if (timed_wakes == 8) $display("ready_after_cal_us = %0.4f", ready_after_cal_min);
    else $display("ready after calibration timed in %0d of 8 wakes", timed_wakes);
    $display("powerup test done");
    $finish;
  end

  initial begin
    #100ms;
    $fatal(1, "power-up test timed out");
  end

endmodule
