* a two-device inverter written for the reader's tests, sizes in um as the kit gives them
.subckt case_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.5
+ as=0.26 ps=2.5 w=1 l=0.15
Cw0 A Y 2.3e-16
.ends case_inv
