// buf_path of ibdel_svt__tt_025C_1v80, written by ibdel paths from run 0123456789ab
`timescale 1ns/1fs
module buf_path_specify (in, out);
  input in;
  output out;
  buf (out, in);
  specify
    (in => out) = (0.20000, 0.15000);
  endspecify
endmodule
