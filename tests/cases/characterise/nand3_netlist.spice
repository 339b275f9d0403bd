* kuslice__nand3_1 written by hand from its schematic, with a few wiring capacitors
.subckt kuslice__nand3_1 A B C VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
Cw0 A VNB 1.2e-16
Cw1 B VNB 6.3e-17
Cw2 C VNB 1.3e-16
Cw3 Y VPWR 8.2e-17
.ends kuslice__nand3_1
