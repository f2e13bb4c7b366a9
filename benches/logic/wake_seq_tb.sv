// Self-checking testbench of wake_seq around the filter's wake response
`timescale 1ns / 1ps

module wake_seq_tb;

  localparam real PERIOD = 100.0;
  localparam real VIN = 0.1;
  localparam real BAND = 0.01;

  // Plan, as {bias_en, pre, ready}
  localparam int BIAS_FALLS = 2;
  localparam int SETTLE_RISES = 22;
  localparam int READY_RISES = 85;
  localparam logic [2:0] OFF = 3'b010;
  localparam logic [2:0] BIAS = 3'b110;
  localparam logic [2:0] SETTLE = 3'b100;
  localparam logic [2:0] READY = 3'b101;

  localparam int WAKE_PERIODS = 250;
  localparam int QUIET_PERIODS = 5;
  localparam int SETTLED_STEPS = 50;
  localparam int POWER_UPS = 8;

  // The kit's cell models give each flop one unit of delay, so on gates "at once"
  // means within two units and before any clock edge.
`ifdef GATES
  localparam real OUTPUT_DELAY = 2.0;
`else
  localparam real OUTPUT_DELAY = 0.0;
`endif

  // The switched rail collapses well after the synchroniser has reset, and
  // comes up well before the synchroniser's first edge.
  localparam real RAIL_DECAY = 20.0;
  localparam real RAIL_RISE = 30.0;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic en = 1'b1;
  wire bias_en, pre, ready;
  wire [2:0] outputs = {bias_en, pre, ready};

  wake_seq dut (
    .clk     (clk),
    .en      (en),
    .bias_en (bias_en),
    .pre     (pre),
    .ready   (ready)
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // Check count
  int checks = 0;
  int failures = 0;

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic string state_name(input logic [2:0] levels);
    case (levels)
      OFF:     return "OFF";
      BIAS:    return "BIAS";
      SETTLE:  return "SETTLE";
      READY:   return "READY";
      default: return $sformatf("no state (%b)", levels);
    endcase
  endfunction

  // Filter model state
  real phi11, phi12, phi21, phi22, gamma1, gamma2;
  real node1 = 0.0, node2 = 0.0, next1;
  int steps = 0, last_outside = 0;

  // Clock edges since en rose
  int rises, falls, rises_at_bias;

  always @(posedge en) begin
    rises = 0;
    falls = 0;
    rises_at_bias = 0;
  end

  always @(posedge clk) rises++;

  always @(negedge clk) begin
    falls++;
    if (falls == BIAS_FALLS)
      rises_at_bias = rises;
  end

  function automatic logic [2:0] planned();
    if (en !== 1'b1 || falls < BIAS_FALLS) return OFF;
    if (rises - rises_at_bias < SETTLE_RISES) return BIAS;
    if (rises - rises_at_bias < READY_RISES) return SETTLE;
    return READY;
  endfunction

  // Output events
  int changes = 0;
  realtime last_change = 0.0;
  int bias_edges, bias_at_falls, bias_at_rises, pre_after, ready_after, steps_at_ready;
  int inside_edges = 0, inside_at_ready;

  always @(posedge dut.clock_inside) inside_edges++;

  always @(outputs) begin
    changes++;
    last_change = $realtime;
  end

  always @(posedge en) begin
    bias_edges = 0;
    bias_at_falls = -1;
    bias_at_rises = 0;
    pre_after = -1;
    ready_after = -1;
    steps_at_ready = -1;
  end

  always @(posedge bias_en)
    if (en === 1'b1) begin
      bias_edges++;
      bias_at_falls = falls;
      bias_at_rises = rises;
    end

  always @(negedge pre)
    if (en === 1'b1)
      pre_after = rises - bias_at_rises;

  always @(posedge ready)
    if (en === 1'b1) begin
      ready_after = rises - bias_at_rises;
      steps_at_ready = steps;
      inside_at_ready = inside_edges;
    end

  // Outputs against the plan, sampled midway between clock edges
  bit scoring = 1'b0;
  int mismatches;
  string first_mismatch;

  initial begin
    #(PERIOD / 4);
    forever begin
      if (scoring && outputs !== planned()) begin
        if (mismatches == 0)
          first_mismatch = $sformatf("%b at %0.1f ns where %s is planned", outputs, $realtime,
                                     state_name(planned()));
        mismatches++;
      end
      #(PERIOD / 2);
    end
  end

  task automatic start_scoring;
    scoring = 1'b1;
    mismatches = 0;
  endtask

  task automatic stop_scoring(input string where);
    scoring = 1'b0;
    check(mismatches == 0, {where, ": outputs left the plan, first ", first_mismatch});
  endtask

  // Filter model
  // The state takes one exact step per clock period while the precharge is
  // released, and sits at zero while pre is high.
  always @(negedge clk)
    if (pre === 1'b0 && bias_en === 1'b1) begin
      next1 = phi11 * node1 + phi12 * node2 + gamma1 * VIN;
      node2 = phi21 * node1 + phi22 * node2 + gamma2 * VIN;
      node1 = next1;
      steps++;
      if (node2 > VIN * (1.0 + BAND) || node2 < VIN * (1.0 - BAND))
        last_outside = steps;
    end else if (pre !== 1'b0) begin
      node1 = 0.0;
      node2 = 0.0;
      steps = 0;
      last_outside = 0;
    end

  // Power-up states
  integer seed;

`ifdef GATES
  `include "gate_state.svh"
`else
  localparam int STATE_BITS = 12;

  task automatic load_state(input logic [STATE_BITS-1:0] values);
    dut.always_on.first_stage = values[0];
    dut.always_on.awake = values[1];
    dut.always_on.running_latched = values[2];
    dut.core.state[0] = values[3];
    dut.core.state[1] = values[4];
    dut.core.count = values[11:5];
  endtask

  task automatic lose_core_state;
    dut.core.state[0] = 1'bx;
    dut.core.state[1] = 1'bx;
    dut.core.count = 'x;
  endtask
`endif

  function automatic logic [STATE_BITS-1:0] random_state();
    logic [31:0] word;
    for (int i = 0; i < STATE_BITS; i++) begin
      word = $random(seed);
      random_state[i] = word[16];
    end
  endfunction

  // Switched rail
  // The core's outputs float while its rail is down, and its flops come back unknown.
  always @(negedge en) begin
    #(RAIL_DECAY);
    if (en === 1'b0) begin
      force dut.core_settle = 1'bx;
      force dut.core_ready = 1'bx;
`ifndef GATES
      lose_core_state();
`endif
    end
  end

  always @(posedge en) begin
    #(RAIL_RISE);
    if (en === 1'b1) begin
      release dut.core_settle;
      release dut.core_ready;
    end
  end

  // Steps of the scenarios
  task automatic after_rise(input real phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic stay_off(input string where);
    int changes_before, inside_before;
    changes_before = changes;
    inside_before = inside_edges;
    #(QUIET_PERIODS * PERIOD);
    check(changes == changes_before && outputs === OFF && inside_edges == inside_before,
          $sformatf("%s: outputs moved or left the OFF levels, or the clock inside ran, with en low (%b)",
                    where, outputs));
  endtask

  task automatic drop_and_check(input string where);
    realtime dropped;
    en = 1'b0;
    dropped = $realtime;
    #(OUTPUT_DELAY + 0.001);
    check(!$isunknown(outputs), $sformatf("%s: unknown output after en fell (%b)", where, outputs));
    check(outputs === OFF && last_change <= dropped + OUTPUT_DELAY,
          $sformatf("%s: outputs %b, %0.3f ns after en fell, not the OFF levels at once", where,
                    outputs, last_change - dropped));
    stay_off(where);
  endtask

  task automatic wake(input real phase, input string where);
    after_rise(phase);
    en = 1'b1;
    start_scoring();
    #(WAKE_PERIODS * PERIOD);
    stop_scoring(where);
    check(bias_edges == 1 && bias_at_falls == BIAS_FALLS,
          $sformatf("%s: bias_en rose %0d times, at falling edge %0d, planned once at %0d", where,
                    bias_edges, bias_at_falls, BIAS_FALLS));
    check(pre_after == SETTLE_RISES,
          $sformatf("%s: pre fell at rising edge %0d after BIAS, planned at %0d", where, pre_after,
                    SETTLE_RISES));
    check(ready_after == READY_RISES,
          $sformatf("%s: ready rose at rising edge %0d after BIAS, planned at %0d", where,
                    ready_after, READY_RISES));
    check(steps >= last_outside + SETTLED_STEPS && steps_at_ready > last_outside,
          $sformatf("%s: ready rose after %0d model steps, model outside 1%% until step %0d of %0d",
                    where, steps_at_ready, last_outside, steps));
    check(ready_after >= 0 && inside_edges == inside_at_ready,
          $sformatf("%s: clock inside ran on in READY", where));
    drop_and_check({where, ", en low in READY"});
  endtask

  // en low at every stage of the wake, with en rising 60 ns after a rising edge
  localparam int DROPS = 15;
  int drop_rises [DROPS] = '{0, 1, 1, 1, 2, 2, 12, 23, 24, 24, 60, 87, 87, 150, 150};
  real drop_phase [DROPS] = '{20.0, 20.0, 50.0, 70.0, 50.0, 70.0, 30.0, 80.0, 0.0, 30.0, 60.0,
                              0.0, 30.0, 20.0, 70.0};

  task automatic drops;
    string where;
    for (int i = 0; i < DROPS; i++) begin
      after_rise(60.0);
      en = 1'b1;
      start_scoring();
      repeat (drop_rises[i]) @(posedge clk);
      #(drop_phase[i]);
      where = $sformatf("en low %0.1f ns after rising edge %0d (%s)", drop_phase[i], drop_rises[i],
                        state_name(planned()));
      stop_scoring(where);
      drop_and_check(where);
    end
  endtask

  // en pulses shorter than a clock period
  localparam int PULSE_PHASES = 5;
  localparam int PULSE_WIDTHS = 5;
  real pulse_phase [PULSE_PHASES] = '{0.0, 10.0, 50.0, 60.0, 95.0};
  real pulse_width [PULSE_WIDTHS] = '{10.0, 45.0, 60.0, 95.0, 99.9};

  task automatic pulses;
    int changes_before;
    for (int i = 0; i < PULSE_PHASES; i++)
      for (int j = 0; j < PULSE_WIDTHS; j++) begin
        after_rise(pulse_phase[i]);
        changes_before = changes;
        en = 1'b1;
        #(pulse_width[j]);
        en = 1'b0;
        #(QUIET_PERIODS * PERIOD);
        check(changes == changes_before && outputs === OFF,
              $sformatf("%0.1f ns en pulse %0.1f ns after a rising edge: outputs moved (%b)",
                        pulse_width[j], pulse_phase[i], outputs));
      end
  endtask

  // en high with the clock stopped
  task automatic no_clock(input logic level);
    int changes_before;
    string where;
    where = $sformatf("clock stopped %s", level ? "high" : "low");
    if (level)
      @(posedge clk);
    else
      @(negedge clk);
    clock_running = 1'b0;
    #(30.0);
    changes_before = changes;
    en = 1'b1;
    #(100 * PERIOD);
    check(changes == changes_before && outputs === OFF,
          $sformatf("%s: outputs moved with en high (%b)", where, outputs));
    drop_and_check(where);
    clock_running = 1'b1;
  endtask

  // vdd ramping with en high: every flop and latch unknown, then at random
  task automatic power_up(input int index);
    string where;
    where = $sformatf("power-up %0d", index);
    @(negedge clk);
    #(10.0);
    en = 1'b1;
    load_state('x);
    #(3 * PERIOD);
    @(negedge clk);
    #(10.0);
    load_state(random_state());
    #(20 * PERIOD);
    after_rise(30.0);
    drop_and_check(where);
    wake(20.0 + 40.0 * (index % 2), {where, ", wake after"});
  endtask

  initial begin
    if (!($value$plusargs("phi11=%f", phi11) && $value$plusargs("phi12=%f", phi12) &&
          $value$plusargs("phi21=%f", phi21) && $value$plusargs("phi22=%f", phi22) &&
          $value$plusargs("gamma1=%f", gamma1) && $value$plusargs("gamma2=%f", gamma2) &&
          $value$plusargs("seed=%d", seed)))
      $fatal(1, "model step or seed missing from the plusargs");

    // Power-up with en already high leaves every state unknown
    #(10 * PERIOD);
    after_rise(30.0);
    drop_and_check("power-up with every state unknown");

    wake(60.0, "wake with en rising while clk is low");
    wake(20.0, "wake with en rising while clk is high");
    drops();
    pulses();
    no_clock(1'b0);
    no_clock(1'b1);
    for (int k = 0; k < POWER_UPS; k++)
      power_up(k);

    $display("summary: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
