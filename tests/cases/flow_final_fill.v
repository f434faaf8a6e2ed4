module noa_seq (clamp,
    clk,
    rst_n);
 output clamp;
 input clk;
 input rst_n;

 wire _01_;
 wire clknet_0_clk;
 wire \count[0] ;

 sg13g2_inv_1 _25_ (.Y(clamp),
    .A(_01_));
 sg13g2_dfrbpq_1 \clamp$_DFF_PN1_  (.RESET_B(rst_n),
    .D(\count[0] ),
    .Q(_01_),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_01_),
    .Q(\count[0] ),
    .CLK(clknet_0_clk));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_fill_1 FILLER_1_1 ();
endmodule
