module puftick_ctrl (clk,
    pd,
    code);
 input clk;
 input pd;
 output [9:0] code;

 wire _01_;
 wire \count_a[0] ;

 sg13g2_dfrbpq_1 \count_a[0]$_DFF_PN0_  (.CLK(clk),
    .D(_01_),
    .Q(\count_a[0] ),
    .RESET_B(pd));
 sg13g2_inv_1 _02_ (.A(\count_a[0] ),
    .Y(_01_));
 sg13g2_inv_1 _03_ (.A(_01_),
    .Y(code[3]));
 sg13g2_fill_1 FILLER_0_0 ();
 assign code[4] = _01_;
endmodule
