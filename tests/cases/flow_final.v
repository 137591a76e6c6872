module wake_seq (CLK, PD, BIASOK, FASTCHG, READY);
 input CLK;
 input PD;
 input BIASOK;
 output FASTCHG;
 output READY;

 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(count_enable),
    .GCLK(gated_clock),
    .CLK(clknet_1_0__leaf_CLK));
 sky130_fd_sc_hd__dfrtp_2 \count[0]$_DFF_PN0_  (.D(_02_),
    .Q(\count[0] ),
    .RESET_B(net6),
    .CLK(clknet_1_0__leaf_gated_clock));
 sky130_fd_sc_hd__dfrtp_1 \sync[0]$_DFF_PN0_  (.D(one_),
    .Q(\sync[0] ),
    .RESET_B(net6),
    .CLK(clknet_1_1__leaf_CLK));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
endmodule
