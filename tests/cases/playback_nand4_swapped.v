// nand4_path of ibdel_svt__tt_025C_1v80, written by ibdel paths from run 0123456789ab
`timescale 1ns/1fs
module nand4_path_specify (in, out);
  input in;
  output out;
  not (out, in);
  specify
    (in => out) = (0.15254, 0.19390);
  endspecify
endmodule
