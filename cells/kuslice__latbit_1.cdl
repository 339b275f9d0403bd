* kuslice__latbit_1 schematic
.SUBCKT kuslice__latbit_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:B VNB:B VPB:B VPWR:B Q:O
* The nfets of the latch are 0.36 um wide, the special_nfet_01v8 that Magic extracts under areaid.sc.
* gate inverter
XMN1 gate_b GATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 gate_b GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* write inverter, open while GATE is high, clocked devices at the supply end
XMN2 write_n GATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 store_b D write_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 write_p gate_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
XMP3 store_b D write_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.57 l=0.15
* hold inverter from the internal copy, open while GATE is low
XMN4 store_b gate_b hold_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 hold_n store VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 store_b GATE hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 hold_p store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* internal inverter
XMN6 store store_b VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP6 store store_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN7 Q store_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 Q store_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
