// mini.v  a two-input block with a flop, as the flow writes it
module mini (A,
    B,
    CK,
    Q,
    Y);
 input A;
 input B;
 input CK;
 output Q;
 output Y;

 wire n1;
 wire hi;
 wire \q$int ;

 sg13g2_nand2_1 _1_ (.A(A),
    .B(B),
    .Y(n1));
 sg13g2_inv_1 _2_ (.A(n1),
    .Y(Y));
 sg13g2_dfrbpq_1 \q$reg  (.CLK(CK),
    .D(hi),
    .Q(\q$int ),
    .RESET_B(n1));
 sg13g2_tiehi tie (.L_HI(hi));
 sg13g2_fill_1 FILLER_0_0 ();
 assign Q = \q$int ;
endmodule
