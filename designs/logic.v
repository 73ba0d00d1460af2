// Free logic for the Liberty mapping check

module free_logic (
  input  clk,
  input  rst_n,
  input  a,
  input  b,
  input  c,
  input  d,
  input  s,
  output reg q_and,
  output reg q_or,
  output reg q_xor,
  output reg q_and_or,
  output y
);

  reg q_mux;

  // Register the gates, cleared by the asynchronous reset
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q_and    <= 1'b0;
      q_or     <= 1'b0;
      q_xor    <= 1'b0;
      q_and_or <= 1'b0;
      q_mux    <= 1'b0;
    end else begin
      q_and    <= a & b;
      q_or     <= c | d;
      q_xor    <= a ^ c;
      q_and_or <= (a & b) | c;
      q_mux    <= s ? b : d;
    end

  // ABC never picks a buffer, so the output driver is instantiated by name
  sg13g2_buf_8 u_drive (.A(q_mux), .X(y));

endmodule
