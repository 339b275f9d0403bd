* case_ebuf_1 schematic
.SUBCKT case_ebuf_1 A TE_B VGND VNB VPB VPWR
+ Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
