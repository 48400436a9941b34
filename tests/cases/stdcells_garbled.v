module tiny(clk, rst_n, d, q, qb);
  input clk;
  input rst_n;
  input d;
  output q;
  output qb;
  wire q;
  wire \state[0] ;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(d),
    .Q(\state[0] ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(\state[0] ),
    .Y(qb
  );
  sky130_fd_sc_hd__buf_2 _3_ (
    .A(\state[0] ),
    .X(q)
  );
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
endmodule
