/* Hand-written gate netlist in the form Yosys writes, one cell of each kind of connection */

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
  wire state;
  wake_seq_always_on always_on (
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
    .reset_n(en),
    .state(state)
  );
endmodule

module wake_seq_always_on(clk, en, state, gated, bias_en, pre, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  input state;
  wire state;
  output gated;
  wire gated;
  output bias_en;
  wire bias_en;
  output pre;
  wire pre;
  output ready;
  wire ready;
  wire high;
  sky130_fd_sc_hd__and2_1 clock_and (
    .A(clk),
    .B(en),
    .X(gated)
  );
  sky130_fd_sc_hd__conb_1 tie (
    .HI(high)
  );
  sky130_fd_sc_hd__nand2_1 pre_isolation (
    .A(high),
    .B(state),
    .Y(pre)
  );
  sky130_fd_sc_hd__inv_1 \bias.driver  (
    .A(pre),
    .Y(bias_en)
  );
  sky130_fd_sc_hd__and2_0 ready_isolation (
    .B(en),
    .X(ready),
    .A(state)
  );
endmodule

module wake_seq_core(clock, reset_n, state);
  input clock;
  wire clock;
  input reset_n;
  wire reset_n;
  output state;
  wire state;
  wire [1:0] next;
  sky130_fd_sc_hd__dfrtp_1 flop (
    .CLK(clock),
    .D(next[0]),
    .Q(state),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__nand2_1 toggle (
    .A(state),
    .B(1'h1),
    .Y(next[0])
  );
  assign next[1] = next[0];
endmodule
