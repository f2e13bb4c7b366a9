// Wake-up sequencer of leeward-gm.
//
// A rising en starts the clock through an AND gate and releases a two-flop
// synchroniser, whose output asserts bias_en and lets the counter core out of
// reset. The core releases the precharge 22 cycles later and asserts ready 85
// cycles after bias_en, and then a clock gate stops every flop. A low en resets
// everything at once, and the core sits on a switched rail, so its outputs pass
// through isolation gates that hold the OFF levels while the synchroniser is low.

module wake_seq (
  input  logic clk,
  input  logic en,
  output logic bias_en,
  output logic pre,
  output logic ready
);

  logic clock_inside;
  logic awake;
  logic core_settle;
  logic core_ready;

  wake_seq_always_on always_on (
    .clk          (clk),
    .en           (en),
    .core_settle  (core_settle),
    .core_ready   (core_ready),
    .clock_inside (clock_inside),
    .awake        (awake),
    .bias_en      (bias_en),
    .pre          (pre),
    .ready        (ready)
  );

  wake_seq_core core (
    .clock   (clock_inside),
    .reset_n (awake),
    .settle  (core_settle),
    .ready   (core_ready)
  );

endmodule


// Always-on part on vdd: clock gates, synchroniser, isolation
module wake_seq_always_on (
  input  logic clk,
  input  logic en,
  input  logic core_settle,
  input  logic core_ready,
  output logic clock_inside,
  output logic awake,
  output logic bias_en,
  output logic pre,
  output logic ready
);

  logic clock_enabled;
  logic first_stage;
  logic running;

  // Clock stop in OFF
  // The AND can only cut a clock pulse short when en moves while clk is high.
  // A falling en resets the synchroniser at the same moment, and on a rising en
  // the second flop still holds D = Q = 0, so only the first flop can go
  // metastable, which is what it is there for.
  assign clock_enabled = clk & en;

  // Clock stop in READY
  // The kit's latch-based gate passes running only while its clock is low, so
  // the inside clock stops after a whole pulse.
  assign running = ~ready;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 ready_gate (
    .CLK  (clock_enabled),
    .GATE (running),
    .GCLK (clock_inside)
  );
`else
  logic running_latched;

  always_latch
    if (!clock_enabled)
      running_latched = running;

  assign clock_inside = clock_enabled & running_latched;
`endif

  // Enable synchroniser
  always_ff @(posedge clock_inside or negedge en)
    if (!en) begin
      first_stage <= 1'b0;
      awake       <= 1'b0;
    end else begin
      first_stage <= 1'b1;
      awake       <= first_stage;
    end

  // Output isolation
  // The core rail floats while awake is low, so every core output enters a
  // gate whose other input is awake. The gates are kit cells of our choice,
  // because a floating input must reach only a NAND stack, where awake low
  // cuts the path to ground, and never an inverter that mapping could pick.
  assign bias_en = awake;

`ifdef SYNTHESIS
  sky130_fd_sc_hd__nand2_1 pre_isolation (
    .A (awake),
    .B (core_settle),
    .Y (pre)
  );

  sky130_fd_sc_hd__and2_1 ready_isolation (
    .A (awake),
    .B (core_ready),
    .X (ready)
  );
`else
  assign pre   = ~(awake & core_settle);
  assign ready = awake & core_ready;
`endif

endmodule


// Switched core on vdd_sw: cycle counter and state
module wake_seq_core (
  input  logic clock,
  input  logic reset_n,
  output logic settle,
  output logic ready
);

  localparam int SETTLE_CYCLES = 22;
  localparam int READY_CYCLES  = 85;

  // Encoding drives the outputs directly
  typedef enum logic [1:0] {
    BIAS   = 2'b00,
    SETTLE = 2'b01,
    READY  = 2'b11
  } state_t;

  state_t     state;
  logic [6:0] count;

  // Count holds the number of edges since BIAS was entered.
  // reset_n rises just after a clock edge, inside the flops' removal window,
  // so the increment is gated by reset_n. Every D input then equals its reset
  // value while the reset is released, and the first edge cannot count early.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      state <= BIAS;
    end else begin
      count <= count + 7'(reset_n);
      case (state)
        BIAS:    if (count == 7'(SETTLE_CYCLES - 1)) state <= SETTLE;
        SETTLE:  if (count == 7'(READY_CYCLES - 1)) state <= READY;
        default: ;
      endcase
    end

  assign settle = state[0];
  assign ready  = state[1];

endmodule
