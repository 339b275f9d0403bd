* kuslice__conb_1 schematic
.SUBCKT kuslice__conb_1 VGND VNB VPB VPWR HI LO
*.PININFO VGND:B VNB:B VPB:B VPWR:B HI:O LO:O
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
