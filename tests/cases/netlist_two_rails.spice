* an inverter written for the rail tests: its pull-up is fed from RAIL_B while RAIL_A feeds nothing
.subckt case_rails A RAIL_A RAIL_B VGND VNB VPB Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A RAIL_B VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 RAIL_A Y 1e-17
.ends case_rails
