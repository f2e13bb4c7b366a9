/* Hand-written gate netlist in the form Yosys writes, with one flop or latch of each kind the logic bench loads */

module wake_seq(clk, en, bias_en, pre, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  output bias_en;
  wire bias_en;
  output pre;
  wire pre;
  output ready;
  wire ready;
  wire gated;
  wire awake;
  wire state;
  wake_seq_always_on always_on (
    .awake(awake),
    .bias_en(bias_en),
    .clk(clk),
    .en(en),
    .gated(gated),
    .pre(pre),
    .ready(ready),
    .state(state)
  );
  wake_seq_core core (
    .clock(gated),
    .reset_n(awake),
    .state(state)
  );
endmodule

module wake_seq_always_on(clk, en, state, gated, awake, bias_en, pre, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  input state;
  wire state;
  output gated;
  wire gated;
  output awake;
  wire awake;
  output bias_en;
  wire bias_en;
  output pre;
  wire pre;
  output ready;
  wire ready;
  wire enabled;
  wire high;
  sky130_fd_sc_hd__and2_0 clock_and (
    .A(clk),
    .B(en),
    .X(enabled)
  );
  sky130_fd_sc_hd__dlclkp_1 ready_gate (
    .CLK(enabled),
    .GATE(high),
    .GCLK(gated)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
  sky130_fd_sc_hd__dfrtn_1 \sync.second  (
    .CLK_N(gated),
    .D(high),
    .Q(awake),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__dlygate4sd3_1 hold_buffer (
    .A(awake),
    .X(bias_en)
  );
  sky130_fd_sc_hd__nand2_1 pre_isolation (
    .A(awake),
    .B(state),
    .Y(pre)
  );
  sky130_fd_sc_hd__and2_1 ready_isolation (
    .A(awake),
    .B(state),
    .X(ready)
  );
endmodule

module wake_seq_core(clock, reset_n, state);
  input clock;
  wire clock;
  input reset_n;
  wire reset_n;
  output state;
  wire state;
  wire next;
  sky130_fd_sc_hd__dfrtp_1 flop (
    .CLK(clock),
    .D(next),
    .Q(state),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__clkinv_1 toggle (
    .A(state),
    .Y(next)
  );
endmodule
