module pld_sar (clk,
    clkc,
    cmp,
    done,
    half,
    rst_n,
    short,
    trim);
 input clk;
 output clkc;
 input cmp;
 output done;
 output half;
 input rst_n;
 output short;
 output [6:0] trim;

 wire n1;

 sg13g2_inv_1 u1 (.A(clk),
    .Y(clkc));
 sg13g2_buf_1 u2 (.A(rst_n),
    .X(done));
 sg13g2_inv_1 u3 (.A(rst_n),
    .Y(half));
 sg13g2_inv_1 u4 (.A(rst_n),
    .Y(short));
 sg13g2_tielo u5 (.L_LO(n1));
 sg13g2_buf_1 u6 (.A(n1),
    .X(trim[0]));
 sg13g2_buf_1 u7 (.A(n1),
    .X(trim[1]));
 sg13g2_buf_1 u8 (.A(n1),
    .X(trim[2]));
 sg13g2_buf_1 u9 (.A(n1),
    .X(trim[3]));
 sg13g2_buf_1 u10 (.A(n1),
    .X(trim[4]));
 sg13g2_buf_1 u11 (.A(n1),
    .X(trim[5]));
 sg13g2_buf_1 u12 (.A(cmp),
    .X(trim[6]));
endmodule
