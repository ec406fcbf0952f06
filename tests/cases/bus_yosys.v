// Written for the tests in the way Yosys writes a mapped netlist: buses, bit and part selects, a
// concatenation, a sized constant, escaped names and Yosys's _NN_ nets
module bus_yosys(data, sleep, clamped, held, \flag.out );
  input [3:0] data;
  wire [3:0] data;
  input sleep;
  wire sleep;
  output [3:0] clamped;
  wire [3:0] clamped;
  output [1:0] held;
  wire [1:0] held;
  output \flag.out ;
  wire \flag.out ;
  wire _00_;
  wire [2:0] _01_;
  wire \u1.n ;
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 _02_ (
    .A(sleep),
    .Y(_00_)
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 _03_ (
    .A(data[2]),
    .SLEEP(sleep),
    .X(_01_[2])
  );
  sky130_fd_sc_hd__lpflow_inputiso0p_1 \u1.g (
    .A(data[3]),
    .SLEEP(sleep),
    .X(\u1.n )
  );
  sky130_fd_sc_hd__lpflow_inputiso1n_1 _04_ (
    .A(_01_[2]),
    .SLEEP_B(_00_),
    .X(\flag.out )
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 _05_ (
    .A(data[1]),
    .Y(_01_[1])
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 _06_ (
    .A(data[0]),
    .Y(_01_[0])
  );
  assign clamped = { \u1.n , _01_[2], 2'b00 };
  assign held[1:0] = _01_[1:0];
endmodule
