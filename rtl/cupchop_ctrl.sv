// cupchop wake and calibration controller.
// After en rises, a step counter walks the wake sequence: bias and resets come up with the
// input chopper in calibration, a 6-bit SAR trims the first-stage offset from the comparator's
// decisions, and the resets are released in two steps. The choppers then run at clk/16 with a
// blanking window after every edge, and ready rises after a fixed settle wait.
module cupchop_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       bias_en,
    output logic       cal,
    output logic       vg_rst,
    output logic       o1_rst,
    output logic       out_rst,
    output logic       cmp_clk,
    output logic       chop,
    output logic       blank,
    output logic [5:0] trim,
    output logic       ready
);

  // Sequence steps, in clk cycles from the reset release
  localparam logic [7:0] SAR_START = 8'd40;
  localparam logic [7:0] SAR_END = SAR_START + 8'd48;
  localparam logic [7:0] RELEASE_1 = SAR_END;
  localparam logic [7:0] RELEASE_2 = RELEASE_1 + 8'd1;
  localparam logic [7:0] READY_AT = RELEASE_2 + 8'd1 + 8'd96;

  localparam logic [5:0] TRIM_RESET = 6'd32;

  // Clock gate
  // The AND is the clock gate of the synthesised netlist. A runt pulse when en rises with clk
  // high can only reach the first synchroniser flop, which is what that flop is for.
  logic gated_clk;

  assign gated_clk = clk & en;

  // Reset synchroniser
  logic [1:0] release_sync;
  logic       rst_n;

  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_n = release_sync[1];

  // Step counter, held at READY_AT
  logic [7:0] step;
  logic [3:0] phase;
  logic       running;

  assign running = step >= RELEASE_2;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) step <= 8'd0;
    else if (step != READY_AT) step <= step + 8'd1;
  end

  // Chopper divider, phase A from RELEASE_2
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) phase <= 4'd0;
    else if (running) phase <= phase + 4'd1;
  end

  // SAR
  // The comparator is clocked in the sixth cycle of a bit and read one cycle later, at the edge
  // that starts the next bit, so a decision lands on a multiple of 8 steps.
  logic [2:0] bit_cycle;
  logic       in_sar;
  logic       decide;
  logic [5:0] probe;

  assign bit_cycle = step[2:0] - SAR_START[2:0];
  assign in_sar = (step >= SAR_START) && (step < SAR_END);
  assign decide = (step > SAR_START) && (step <= SAR_END) && (bit_cycle == 3'd0);

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      trim  <= TRIM_RESET;
      probe <= TRIM_RESET;
    end else if (decide) begin
      trim  <= (cmp ? trim : trim & ~probe) | (probe >> 1);
      probe <= probe >> 1;
    end
  end

  // Output registers
  // Every control is registered, so the switches and the comparator see no decode glitches.
  // They follow step by one clk cycle.
  logic calibrating;
  logic first_window;
  logic edge_window;

  assign calibrating = step < RELEASE_2;
  assign first_window = running && (step < RELEASE_2 + 8'd2);
  assign edge_window = running && (phase[2:0] < 3'd2);

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      cal     <= 1'b0;
      vg_rst  <= 1'b0;
      o1_rst  <= 1'b0;
      out_rst <= 1'b0;
      cmp_clk <= 1'b0;
      chop    <= 1'b0;
      blank   <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= 1'b1;
      cal     <= calibrating;
      vg_rst  <= step < RELEASE_1;
      o1_rst  <= in_sar ? bit_cycle < 3'd2 : calibrating || (edge_window && !first_window);
      out_rst <= calibrating;
      cmp_clk <= in_sar && (bit_cycle == 3'd6);
      chop    <= running && phase[3];
      blank   <= calibrating || edge_window;
      ready   <= step == READY_AT;
    end
  end

endmodule
