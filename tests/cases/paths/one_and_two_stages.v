// Chain one is inv_8 alone, chain two is buf_1 then inv_8
module paths (one_in, one_out, two_in, two_out);
  input one_in;
  output one_out;
  input two_in;
  output two_out;
  wire two_n1;
  sky130_fd_sc_hd__inv_8 one_u1 (.A(one_in), .Y(one_out));
  sky130_fd_sc_hd__buf_1 two_u1 (.A(two_in), .X(two_n1));
  sky130_fd_sc_hd__inv_8 two_u2 (.A(two_n1), .Y(two_out));
endmodule
