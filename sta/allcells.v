// Test design of the delay calculator: every built cell, nine instances, one latch.
module allcells (a, s, en, y, q, z);
  input a;
  input s;
  input en;
  output y;
  output q;
  output z;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u2 (.A(n1), .X(n2));
  sky130_fd_sc_hd__lpflow_inputiso0p_1 u3 (.A(n2), .SLEEP(s), .X(n3));
  sky130_fd_sc_hd__lpflow_inputiso1n_1 u4 (.A(n3), .SLEEP_B(en), .X(n4));
  sky130_fd_sc_hd__lpflow_isobufsrc_4 u5 (.A(n4), .SLEEP(s), .X(n5));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u6 (.A(n5), .Y(n6));
  sky130_fd_sc_hd__lpflow_inputisolatch_1 u7 (.D(n6), .SLEEP_B(en), .Q(q));
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u8 (.A(q), .Y(y));
  sky130_fd_sc_hd__lpflow_clkbufkapwr_8 u9 (.A(n2), .X(z));
endmodule
