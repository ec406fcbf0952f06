"""Liberty, SDF, SPEF and Verilog readers and writers."""
