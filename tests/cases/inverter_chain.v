// Six clock inverters in a chain, for the derate script timing test
module inverter_chain (a, y);
  input a;
  output y;
  wire n1, n2, n3, n4, n5;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage4 (.A(n3), .Y(n4));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage5 (.A(n4), .Y(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 stage6 (.A(n5), .Y(y));
endmodule
