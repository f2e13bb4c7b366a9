/* Hand-written routed block in the form OpenROAD writes, with tap, fill, decap and a clock load */
module wake_seq_core (clock,
    reset_n,
    state);
 input clock;
 input reset_n;
 output state;

 wire net1;
 wire \next[0] ;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_4 ();
 sky130_fd_sc_hd__fill_1 FILLER_1_7 ();
 sky130_fd_sc_hd__decap_3 DECAP_1_2 ();
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clock));
 sky130_fd_sc_hd__dfrtp_1 \flop$_DFF_PN0_  (.D(\next[0] ),
    .Q(net1),
    .RESET_B(reset_n),
    .CLK(clock));
 sky130_fd_sc_hd__nand2_1 toggle (.A(net1),
    .B(net1),
    .Y(\next[0] ));
 sky130_fd_sc_hd__buf_2 output1 (.A(net1),
    .X(state));
endmodule
