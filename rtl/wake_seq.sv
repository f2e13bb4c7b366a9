// Wake-up sequencer of leeward-gm.
//
// A rising en starts the clock through an AND gate and releases a two-flop
// synchroniser on the falling clock edge, whose output asserts bias_en and lets
// the counter core out of reset. The core counts rising edges, releases the
// precharge on the 22nd and asserts ready on the 85th after bias_en, and then a
// clock gate stops every flop. A low en resets everything at once, and the core
// sits on a switched rail, so its outputs pass through isolation gates that hold
// the OFF levels while the synchroniser is low.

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
  // The AND makes an early rising edge when en rises while clk is high, and an
  // early falling edge when en falls while clk is high. The synchroniser takes
  // falling edges, so the early rise never counts as one of its two edges and an
  // en pulse shorter than a clock period cannot reach bias_en. The early fall
  // comes with the reset. Only the first flop can go metastable, when en rises
  // near a falling edge, and it then has a whole period to settle.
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
  always_ff @(negedge clock_inside or negedge en)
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

  // State encoding, bit 0 is settle
  typedef enum logic [1:0] {
    BIAS   = 2'b00,
    SETTLE = 2'b01,
    READY  = 2'b11
  } state_t;

  state_t     state;
  logic [6:0] count;

  // Count holds the number of rising edges since BIAS was entered.
  // reset_n rises on a falling edge, half a period before the first edge here.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      state <= BIAS;
    end else begin
      count <= count + 7'd1;
      case (state)
        BIAS:    if (count == 7'(SETTLE_CYCLES - 1)) state <= SETTLE;
        SETTLE:  if (count == 7'(READY_CYCLES - 1)) state <= READY;
        READY:   ;
        default: state <= BIAS;
      endcase
    end

  // The unused code 2'b10 must not read as ready, which would stop the clock
  // with pre still high, so ready decodes the whole state.
  assign settle = state[0];
  assign ready  = state == READY;

endmodule
