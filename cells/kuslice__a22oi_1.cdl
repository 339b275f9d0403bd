* kuslice__a22oi_1 schematic
.SUBCKT kuslice__a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I B2:I VGND:B VNB:B VPB:B VPWR:B Y:O
* pull-down stacks
XMN1 Y A1 a_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 a_stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y B1 b_stack VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 b_stack B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pull-up
XMP1 up A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 up A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 Y B1 up VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 Y B2 up VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
