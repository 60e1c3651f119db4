// wire_path of ibdel_svt__tt_025C_1v80, written by ibdel paths from library run 55ff618ae0b7
`timescale 1ns/1fs
module wire_path_specify (in, out);
  input in;
  output out;
  buf (out, in);
  specify
    (in => out) = (0.231961, 0.202256);
  endspecify
endmodule
