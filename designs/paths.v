// Timing paths of ixtrap: one path through each of five cells and one chain through all five and
// sg13g2_inv_1, each between two sg13g2_dfrbp_1 flip-flops. Side inputs and the reset are ports that the SDC
// sets by case analysis.

module paths (clk, rst_n, d, one, zero,
              q_nand2, q_a21oi, q_mux2, q_xor2, q_buf8, q_chain, fan);
  input clk, rst_n, d, one, zero;
  output q_nand2, q_a21oi, q_mux2, q_xor2, q_buf8, q_chain;
  output [28:0] fan;

  wire l_nand2, l_a21oi, l_mux2, l_xor2, l_buf8, l_chain;
  wire y_nand2, y_a21oi, x_mux2, x_xor2, x_buf8;
  wire c_nand2, c_a21oi, c_mux2, c_xor2, c_buf8, c_inv;

  // nand2 path, fanout 3
  sg13g2_dfrbp_1 launch_nand2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_nand2), .Q_N());
  sg13g2_nand2_1 u_nand2 (.A(l_nand2), .B(one), .Y(y_nand2));
  sg13g2_nand2_1 load_nand2_0 (.A(y_nand2), .B(one), .Y(fan[0]));
  sg13g2_nand2_1 load_nand2_1 (.A(y_nand2), .B(one), .Y(fan[1]));
  sg13g2_dfrbp_1 capture_nand2 (.CLK(clk), .D(y_nand2), .RESET_B(rst_n), .Q(q_nand2), .Q_N());

  // a21oi path through A1, fanout 3
  sg13g2_dfrbp_1 launch_a21oi (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_a21oi), .Q_N());
  sg13g2_a21oi_1 u_a21oi (.A1(l_a21oi), .A2(one), .B1(zero), .Y(y_a21oi));
  sg13g2_nand2_1 load_a21oi_0 (.A(y_a21oi), .B(one), .Y(fan[2]));
  sg13g2_nand2_1 load_a21oi_1 (.A(y_a21oi), .B(one), .Y(fan[3]));
  sg13g2_dfrbp_1 capture_a21oi (.CLK(clk), .D(y_a21oi), .RESET_B(rst_n), .Q(q_a21oi), .Q_N());

  // mux2 path through A0 with S low, fanout 3
  sg13g2_dfrbp_1 launch_mux2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_mux2), .Q_N());
  sg13g2_mux2_1 u_mux2 (.A0(l_mux2), .A1(zero), .S(zero), .X(x_mux2));
  sg13g2_nand2_1 load_mux2_0 (.A(x_mux2), .B(one), .Y(fan[4]));
  sg13g2_nand2_1 load_mux2_1 (.A(x_mux2), .B(one), .Y(fan[5]));
  sg13g2_dfrbp_1 capture_mux2 (.CLK(clk), .D(x_mux2), .RESET_B(rst_n), .Q(q_mux2), .Q_N());

  // xor2 path through A with B low, fanout 3
  sg13g2_dfrbp_1 launch_xor2 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_xor2), .Q_N());
  sg13g2_xor2_1 u_xor2 (.A(l_xor2), .B(zero), .X(x_xor2));
  sg13g2_nand2_1 load_xor2_0 (.A(x_xor2), .B(one), .Y(fan[6]));
  sg13g2_nand2_1 load_xor2_1 (.A(x_xor2), .B(one), .Y(fan[7]));
  sg13g2_dfrbp_1 capture_xor2 (.CLK(clk), .D(x_xor2), .RESET_B(rst_n), .Q(q_xor2), .Q_N());

  // buf_8 path driving a wide net, fanout 9
  sg13g2_dfrbp_1 launch_buf8 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_buf8), .Q_N());
  sg13g2_buf_8 u_buf8 (.A(l_buf8), .X(x_buf8));
  sg13g2_nand2_1 load_buf8_0 (.A(x_buf8), .B(one), .Y(fan[8]));
  sg13g2_nand2_1 load_buf8_1 (.A(x_buf8), .B(one), .Y(fan[9]));
  sg13g2_nand2_1 load_buf8_2 (.A(x_buf8), .B(one), .Y(fan[10]));
  sg13g2_nand2_1 load_buf8_3 (.A(x_buf8), .B(one), .Y(fan[11]));
  sg13g2_nand2_1 load_buf8_4 (.A(x_buf8), .B(one), .Y(fan[12]));
  sg13g2_nand2_1 load_buf8_5 (.A(x_buf8), .B(one), .Y(fan[13]));
  sg13g2_nand2_1 load_buf8_6 (.A(x_buf8), .B(one), .Y(fan[14]));
  sg13g2_nand2_1 load_buf8_7 (.A(x_buf8), .B(one), .Y(fan[15]));
  sg13g2_dfrbp_1 capture_buf8 (.CLK(clk), .D(x_buf8), .RESET_B(rst_n), .Q(q_buf8), .Q_N());

  // chain through all five cells and the inverter, fanout 2 on each net after the nand2
  sg13g2_dfrbp_1 launch_chain (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(l_chain), .Q_N());
  sg13g2_nand2_1 chain_nand2 (.A(l_chain), .B(one), .Y(c_nand2));
  sg13g2_nand2_1 load_chain_0 (.A(c_nand2), .B(one), .Y(fan[16]));
  sg13g2_a21oi_1 chain_a21oi (.A1(c_nand2), .A2(one), .B1(zero), .Y(c_a21oi));
  sg13g2_nand2_1 load_chain_1 (.A(c_a21oi), .B(one), .Y(fan[17]));
  sg13g2_mux2_1 chain_mux2 (.A0(c_a21oi), .A1(zero), .S(zero), .X(c_mux2));
  sg13g2_nand2_1 load_chain_2 (.A(c_mux2), .B(one), .Y(fan[18]));
  sg13g2_xor2_1 chain_xor2 (.A(c_mux2), .B(zero), .X(c_xor2));
  sg13g2_nand2_1 load_chain_3 (.A(c_xor2), .B(one), .Y(fan[19]));
  sg13g2_buf_8 chain_buf8 (.A(c_xor2), .X(c_buf8));
  sg13g2_nand2_1 load_chain_4 (.A(c_buf8), .B(one), .Y(fan[20]));
  sg13g2_nand2_1 load_chain_5 (.A(c_buf8), .B(one), .Y(fan[21]));
  sg13g2_nand2_1 load_chain_6 (.A(c_buf8), .B(one), .Y(fan[22]));
  sg13g2_nand2_1 load_chain_7 (.A(c_buf8), .B(one), .Y(fan[23]));
  sg13g2_nand2_1 load_chain_8 (.A(c_buf8), .B(one), .Y(fan[24]));
  sg13g2_nand2_1 load_chain_9 (.A(c_buf8), .B(one), .Y(fan[25]));
  sg13g2_nand2_1 load_chain_10 (.A(c_buf8), .B(one), .Y(fan[26]));
  sg13g2_nand2_1 load_chain_11 (.A(c_buf8), .B(one), .Y(fan[27]));
  sg13g2_inv_1 chain_inv (.A(c_buf8), .Y(c_inv));
  sg13g2_nand2_1 load_chain_12 (.A(c_inv), .B(one), .Y(fan[28]));
  sg13g2_dfrbp_1 capture_chain (.CLK(clk), .D(c_inv), .RESET_B(rst_n), .Q(q_chain), .Q_N());
endmodule
