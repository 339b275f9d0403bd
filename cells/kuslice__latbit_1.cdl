* kuslice__latbit_1 schematic
.SUBCKT kuslice__latbit_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:B VNB:B VPB:B VPWR:B Q:O
* Every nfet is 0.36 um wide, so it is the special_nfet_01v8 that Magic extracts under areaid.sc.
* gate inverter
XMN1 gate_b GATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 gate_b GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* write inverter, open while GATE is high
XMN2 write_n D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 store_b GATE write_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 write_p D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 store_b gate_b write_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN4 Q store_b VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 Q store_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* hold inverter, open while GATE is low
XMN5 store_b gate_b hold_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 hold_n Q VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP5 store_b GATE hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 hold_p Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
