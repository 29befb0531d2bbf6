module small (a,
    b,
    bus,
    y);
 input a;
 input b;
 output [1:0] bus;
 output y;

 wire \n[0] ;
 wire n2;
 wire n3;
 wire q;

 // a comment with a fake instance: sg13g2_inv_1 z (.A(a));
 sg13g2_nand2_1 \u[0]$gate  (.B(b),
    .A(a),
    .Y(\n[0] ));
 sg13g2_inv_1 u2 (.Y(y),
    .A(n3));
 sg13g2_buf_1 u3 (.A(n3),
    .X(bus[1]));
 sg13g2_tiehi u4 (.L_HI(n2));
 sg13g2_tielo u5 (.L_LO(bus[0]));
 sg13g2_dfrbp_1 u6 (.RESET_B(b),
    .D(n2),
    .Q(q),
    .CLK(a));
 assign n3 = \n[0] ;
endmodule
