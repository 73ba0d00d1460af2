// Mapping testbench of the Liberty views

module map (
  input  clk,
  input  rst_n,
  input  a,
  input  b,
  input  c,
  input  d,
  input  s,
  output reg q,
  output y
);

  wire nand_y, a21oi_y, mux_x, xor_x;

  // ABC cannot map onto the six cells because they hold no inverter, so the gates are instantiated by name
  sg13g2_nand2_1 u_nand2 (.A(a), .B(b), .Y(nand_y));
  sg13g2_a21oi_1 u_a21oi (.A1(nand_y), .A2(c), .B1(d), .Y(a21oi_y));
  sg13g2_mux2_1 u_mux2 (.A0(a21oi_y), .A1(q), .S(s), .X(mux_x));
  sg13g2_xor2_1 u_xor2 (.A(mux_x), .B(q), .X(xor_x));
  sg13g2_buf_8 u_buf8 (.A(xor_x), .X(y));

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      q <= 1'b0;
    else
      q <= xor_x;

endmodule
