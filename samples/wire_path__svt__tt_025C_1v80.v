// wire_path of ibdel_svt__tt_025C_1v80, written by ibdel paths
module wire_path (in, out);
  input in;
  output out;
  wire n1;
  ibdel_svt__buf_1 u1 (.A(in), .X(n1));
  ibdel_svt__buf_1 u2 (.A(n1), .X(out));
endmodule
