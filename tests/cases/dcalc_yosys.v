/* Yosys write_verilog -noattr output, with a wire alias and a tied pin added */

module dcalc_yosys(a, s, en, y, n, k0, k1, z);
  input a;
  wire a;
  input s;
  wire s;
  input en;
  wire en;
  output y;
  wire y;
  output n;
  wire n;
  output k0;
  wire k0;
  output k1;
  wire k1;
  output z;
  wire z;
  wire _2_;
  wire \iso.out ;
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _0_ (
    .A(a),
    .SLEEP(s),
    .X(_2_)
  );
  sky130_fd_sc_hd__lpflow_inputiso1n_1 _1_ (
    .A(s),
    .SLEEP_B(a),
    .X(n)
  );
  // tied low, so the buffer passes A
  sky130_fd_sc_hd__lpflow_isobufsrc_4 _3_ (
    .A(\iso.out ),
    .SLEEP(1'h0),
    .X(z)
  );
  assign \iso.out  = _2_;
  assign y = \iso.out ;
  assign k1 = 1'h1;
  assign k0 = 1'b0;
endmodule
