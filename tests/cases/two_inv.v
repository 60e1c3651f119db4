module two_inv (in, out);
  input in;
  output out;
  wire middle;

  ibdel_svt__inv_1 first (.A(in), .Y(middle));
  ibdel_svt__inv_1 second (.A(middle), .Y(out));
endmodule
