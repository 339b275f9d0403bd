* kuslice__ebufn_2 schematic
.SUBCKT kuslice__ebufn_2 A TE_B VGND VNB VPB VPWR Z
*.PININFO A:I TE_B:I VGND:B VNB:B VPB:B VPWR:B Z:O
* input inverters
XMN1 a_b A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 a_b A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pull-up, two fingers
XMP3 up a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP4 up a_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP5 Z TE_B up VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP6 Z TE_B up VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
* pull-down, two fingers
XMN3 Z te down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Z te down VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 down a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 down a_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
