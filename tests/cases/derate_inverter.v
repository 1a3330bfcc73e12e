// One clock inverter between two ports, for the derate edge test
module derate_inverter (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_1 inverter (.A(a), .Y(y));
endmodule
