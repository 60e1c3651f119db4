`timescale 1ns/1fs
module hang_path_specify (in, out);
  input in;
  output out;
  integer spin;

  not (out, in);

  // spins at time zero so that vvp never returns
  initial begin
    spin = 0;
    while (1) spin = spin + 1;
  end
endmodule
