* kuslice__nand3_1 schematic
.SUBCKT kuslice__nand3_1 A B C VGND VNB VPB VPWR Y
*.PININFO A:I B:I C:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
