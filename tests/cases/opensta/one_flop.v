// One dfxtp_2 between ports, for reading a clock-to-Q delay back through OpenSTA
module one_flop (CLK, D, Q);
  input CLK;
  input D;
  output Q;

  sky130_fd_sc_hd__dfxtp_2 flop (.CLK(CLK), .D(D), .Q(Q));
endmodule
