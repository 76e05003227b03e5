// ninta_seq routed gate netlist, test case in the form that flow/extract.tcl writes
module ninta_seq (ready,
    clk,
    match,
    index);
 output ready;
 input clk;
 input [1:0] match;
 output [1:0] index;

 wire _000_;
 wire net;
 wire clknet_0_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_tiehi \awake$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \index[0]$_DFFE_PN0P_  (.RESET_B(net),
    .D(match[0]),
    .Q(index[0]),
    .CLK(clknet_0_clk));
 sg13g2_nor2_1 _100_ (.A(match[1]),
    .B(match[0]),
    .Y(_000_));
 sg13g2_buf_1 output1 (.A(_000_),
    .X(index[1]));
 sg13g2_fill_2 FILLER_0_0 ();
 assign ready = net;
endmodule
