module shaper_logic (clk,
    data,
    unit_p);
 input clk;
 input data;
 output [1:0] unit_p;

 wire a0;
 wire b0;
 wire net2;
 wire net9;

 sky130_fd_sc_hd__dfrtp_1 \a0$_DFF_PN0_  (.D(data),
    .Q(a0),
    .RESET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__inv_2 _12_ (.A(a0),
    .Y(b0));
 sky130_fd_sc_hd__dfrtp_1 \g_unit[0].flop_p/q$_DFF_PN0_  (.D(b0),
    .Q(unit_p[0]),
    .RESET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__dfstp_2 \g_bal[1].flop/q$_DFF_PN1_  (.D(a0),
    .Q(net9),
    .SET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__conb_1 \reset_sync[0]$_DFF_PN0__1  (.HI(net2));
 sky130_fd_sc_hd__buf_4 output11 (.A(net9),
    .X(unit_p[1]));
endmodule
