* kuslice__buf_4 schematic
.SUBCKT kuslice__buf_4 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
* input inverter
XMN1 a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 a_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* output inverter, four fingers
XMN2 X a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 X a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 X a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 X a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP3 X a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 X a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 X a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
