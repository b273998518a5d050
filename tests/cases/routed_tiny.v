module tiny_routed (y,
    a,
    clk,
    d,
    q);
 output y;
 input a;
 input clk;
 input [1:0] d;
 output [1:0] q;

 wire clknet_0_clk;
 wire [1:0] \stage.next ;
 wire [0:0] \stage.state ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(a),
    .B(d[0]),
    .Y(\stage.next [0]));
 sky130_fd_sc_hd__dfxtp_1 _2_ (.D(\stage.next [0]),
    .Q(\stage.state [0]),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__dfxtp_1 _3_ (.D(\stage.next [1]),
    .Q(q[1]),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__inv_1 _4_ (.A(d[1]),
    .Y(\stage.next [1]));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 output1 (.A(\stage.state [0]),
    .X(q[0]));
 sky130_fd_sc_hd__inv_1 output2 (.A(\stage.state [0]),
    .Y(y));
 sky130_fd_sc_hd__decap_3 FILLER_0_0 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_3 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
endmodule
