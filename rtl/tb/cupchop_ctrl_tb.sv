// Self-checking bench of cupchop_ctrl with a behavioural G1 and comparator
module cupchop_ctrl_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam realtime PERIOD = 125ns;

  // en changes this long after a clk edge. The bench keeps every en change off the clk edges,
  // so its reference count of gated clock edges never races the controller.
  localparam realtime LATE = 20.3ns;

  // Wake sequence, in steps from the reset release
  localparam int SAR_FIRST = 40;
  localparam int SAR_BITS = 6;
  localparam int BIT_CYCLES = 8;
  localparam int LAST_DECISION = SAR_FIRST + SAR_BITS * BIT_CYCLES;
  localparam int RUN_FIRST = LAST_DECISION + 1;
  localparam int READY_STEP = RUN_FIRST + 1 + 96;

  // Outputs after the n-th gated clock edge show step n - 3: two synchroniser flops, then the
  // output register.
  localparam int LAG = 3;
  localparam int READY_EDGE = READY_STEP + LAG;
  localparam int WAKE_EDGES = READY_EDGE + 40;

  // Output indices
  localparam int BIAS_EN = 0;
  localparam int CAL = 1;
  localparam int VG_RST = 2;
  localparam int O1_RST = 3;
  localparam int OUT_RST = 4;
  localparam int CMP_CLK = 5;
  localparam int CHOP = 6;
  localparam int BLANK = 7;
  localparam int TRIM = 8;
  localparam int READY = 9;
  localparam int SIGNALS = 10;

  localparam int TRIM_MID = 32;

  localparam real TRIM_STEP = 1.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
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

  // G1 and comparator
  real offset = 0.0;

  always @(posedge cmp_clk) cmp <= offset - (real'(trim) - real'(TRIM_MID)) * TRIM_STEP > 0.0;

  // Reference count of gated clock edges since en rose
  // en rising while clk is high gives the gated clock a runt edge, and it counts.
  int edges = 0;

  always @(posedge clk or posedge en or negedge en)
    if (!en) edges = 0;
    else if (clk) edges++;

  // Expected outputs
  `include "sar_reference.svh"

  function automatic int expected(int index, int count, int code);
    int  step = count - LAG;
    int  since_run = step - RUN_FIRST;
    bit  in_sar = step >= SAR_FIRST && step < LAST_DECISION;
    int  bit_cycle = in_sar ? (step - SAR_FIRST) % BIT_CYCLES : 0;
    bit  edge_window = since_run >= 0 && since_run % 8 < 2;
    int  decided;

    if (step < 0) return index == TRIM ? TRIM_MID : 0;

    decided = step < SAR_FIRST ? 0 : (step - SAR_FIRST) / BIT_CYCLES;
    if (decided > SAR_BITS) decided = SAR_BITS;

    case (index)
      BIAS_EN: return 1;
      CAL: return int'(step < RUN_FIRST);
      VG_RST: return int'(step < LAST_DECISION);
      O1_RST: begin
        if (step < SAR_FIRST || step == LAST_DECISION) return 1;
        if (in_sar) return int'(bit_cycle < 2);
        return int'(edge_window && since_run >= 8);
      end
      OUT_RST: return int'(step < RUN_FIRST);
      CMP_CLK: return int'(in_sar && bit_cycle == 6);
      CHOP: return int'(since_run >= 0 && since_run % 16 >= 8);
      BLANK: return int'(since_run < 0 || edge_window);
      TRIM: begin
        if (decided == 0) return TRIM_MID;
        if (decided == SAR_BITS) return code;
        return ((code >> (SAR_BITS - decided)) << (SAR_BITS - decided))
            | (1 << (SAR_BITS - 1 - decided));
      end
      default: return int'(step >= READY_STEP);
    endcase
  endfunction

  function automatic int actual(int index);
    case (index)
      BIAS_EN: return int'(bias_en);
      CAL: return int'(cal);
      VG_RST: return int'(vg_rst);
      O1_RST: return int'(o1_rst);
      OUT_RST: return int'(out_rst);
      CMP_CLK: return int'(cmp_clk);
      CHOP: return int'(chop);
      BLANK: return int'(blank);
      TRIM: return int'(trim);
      default: return int'(ready);
    endcase
  endfunction

  function automatic string signal_name(int index);
    case (index)
      BIAS_EN: return "bias_en";
      CAL: return "cal";
      VG_RST: return "vg_rst";
      O1_RST: return "o1_rst";
      OUT_RST: return "out_rst";
      CMP_CLK: return "cmp_clk";
      CHOP: return "chop";
      BLANK: return "blank";
      TRIM: return "trim";
      default: return "ready";
    endcase
  endfunction

  // Check counts
  int checks = 0;
  int failures = 0;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  // Section state
  string section = "";
  bit    checking = 1'b0;
  int    code = TRIM_MID;
  int    misses[SIGNALS];
  string first_miss[SIGNALS];
  int    ready_edge;
  bit    ready_fell;
  int    ready_rises;
  int    pulses;
  int    trim_at_end;
  bit    trim_moved;

  task automatic start_section(string name, real offset_steps);
    section = name;
    offset = offset_steps * TRIM_STEP;
    code = expected_code(offset_steps);
    for (int index = 0; index < SIGNALS; index++) begin
      misses[index] = 0;
      first_miss[index] = "";
    end
    ready_edge = -1;
    ready_fell = 1'b0;
    ready_rises = 0;
    pulses = 0;
    trim_at_end = -1;
    trim_moved = 1'b0;
    checking = 1'b1;
  endtask

  task automatic end_section();
    for (int index = 0; index < SIGNALS; index++)
      check(misses[index] == 0, $sformatf("%s: %s wrong at %0d instants, first %s", section,
                                          signal_name(index), misses[index], first_miss[index]));
  endtask

  // Comparison at every falling clk edge
  always @(negedge clk) begin
    int want;
    int got;

    if (checking) begin
      for (int index = 0; index < SIGNALS; index++) begin
        want = expected(index, edges, code);
        got = actual(index);
        if (got != want) begin
          if (misses[index] == 0)
            first_miss[index] = $sformatf("at edge %0d: %0d, expected %0d", edges, got, want);
          misses[index]++;
        end
      end

      if (ready && ready_edge < 0) ready_edge = edges;
      if (!ready && ready_edge >= 0 && en) ready_fell = 1'b1;
      if (edges == LAG + LAST_DECISION) trim_at_end = int'(trim);
      if (edges > LAG + LAST_DECISION && trim_at_end >= 0 && int'(trim) != trim_at_end)
        trim_moved = 1'b1;
    end
  end

  always @(posedge cmp_clk) pulses++;
  always @(posedge ready) ready_rises++;

  // Stimulus
  task automatic check_reset();
    string wrong = "";
    for (int index = 0; index < SIGNALS; index++)
      if (actual(index) != (index == TRIM ? TRIM_MID : 0))
        wrong = {wrong, " ", signal_name(index)};
    check(wrong == "", $sformatf("%s: not in reset as en falls:%s", section, wrong));
  endtask

  task automatic raise_en();
    @(negedge clk);
    #(LATE);
    en = 1'b1;
  endtask

  task automatic drop_en_now();
    en = 1'b0;
    #1ps;
    check_reset();
  endtask

  task automatic hold_low();
    repeat (3) @(negedge clk);
    #(LATE);
  endtask

  task automatic full_wake(string name, real offset_steps);
    start_section(name, offset_steps);
    raise_en();
    repeat (WAKE_EDGES) @(posedge clk);
    #(LATE);

    check(int'(trim) == code, $sformatf("%s: trim %0d, expected %0d", section, trim, code));
    check(ready_edge == READY_EDGE, $sformatf("%s: ready rose at edge %0d, expected %0d", section,
                                              ready_edge, READY_EDGE));
    check(!ready_fell, $sformatf("%s: ready fell with en high", section));
    check(pulses == SAR_BITS, $sformatf("%s: %0d cmp_clk pulses", section, pulses));
    check(!trim_moved, $sformatf("%s: trim moved after the SAR", section));

    @(negedge clk);
    #(LATE);
    drop_en_now();
    hold_low();
    end_section();
  endtask

  function automatic string level(bit high);
    return high ? "high" : "low";
  endfunction

  task automatic interrupted_wake(int count, bit clk_high, real offset_steps);
    start_section($sformatf("en dropped %0d edges in, clk %s", count, level(clk_high)),
                  offset_steps);
    raise_en();
    repeat (count) @(posedge clk);
    if (!clk_high && count > 0) @(negedge clk);
    #(LATE);
    drop_en_now();
    hold_low();
    check(ready_rises == 0 || count >= READY_EDGE, $sformatf("%s: ready rose", section));
    end_section();
  endtask

  // Fixed-seed xorshift, the same in every simulator
  int unsigned seed = 32'h2545f491;

  function automatic int unsigned random_below(int unsigned limit);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed % limit;
  endfunction

  function automatic real random_offset();
    return real'(int'(random_below(72)) - 36) + 0.5;
  endfunction

  // Watchdog
  initial begin
    #100ms;
    $display("FAIL watchdog: the bench ran past 100 ms");
    $fatal(1, "logic bench timed out");
  end

  initial begin
    int high_ns;
    int low_ns;

    en = 1'b0;
    repeat (4) @(negedge clk);

    // Trim code over the whole range
    for (int target = 0; target < 64; target++)
      full_wake($sformatf("code %0d", target), real'(target - TRIM_MID) + 0.5);
    full_wake("offset -32.5", -32.5);
    full_wake("offset -40.25", -40.25);
    full_wake("offset 32.5", 32.5);
    full_wake("offset 40.25", 40.25);

    // en dropped at every step
    for (int pass = 0; pass < 2; pass++) begin
      for (int count = pass; count <= READY_EDGE + 8; count++) begin
        interrupted_wake(count, pass == 1, random_offset());
        full_wake($sformatf("wake after a drop %0d edges in, clk %s", count, level(pass == 1)),
                  random_offset());
      end
    end

    // en toggled faster than the sequence
    start_section("en toggling", random_offset());
    @(negedge clk);
    #(LATE);
    for (int toggle = 0; toggle < 300; toggle++) begin
      high_ns = 125 + int'(random_below(12376));
      low_ns = 125 + int'(random_below(12376));
      en = 1'b1;
      #(high_ns * 1ns);
      drop_en_now();
      #(low_ns * 1ns - 1ps);
    end
    check(ready_rises == 0, $sformatf("%s: ready rose %0d times", section, ready_rises));
    end_section();
    full_wake("wake after toggling", random_offset());

    $display("failures = %0d", failures);
    $display("logic bench done, %0d checks", checks);
    $finish;
  end

endmodule
