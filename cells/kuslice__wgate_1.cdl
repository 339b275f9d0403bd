* kuslice__wgate_1 schematic
.SUBCKT kuslice__wgate_1 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:B VNB:B VPB:B VPWR:B GCLK:O
* The clock inverter and the latch have 0.36 um nfets, the special_nfet_01v8 that Magic extracts under areaid.sc.
* clock inverter
XMN1 clk_b CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP1 clk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable latch input, open while CLK is low
XMN2 write_n GATE VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 en_b clk_b write_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 write_p GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 en_b CLK write_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable inverter
XMN4 en en_b VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 en en_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* enable hold, open while CLK is high
XMN5 en_b CLK hold_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 hold_n en VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP5 en_b clk_b hold_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 hold_p en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* clock nand
XMN7 gclk_b en nand_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 nand_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 gclk_b en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 gclk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN9 GCLK gclk_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 GCLK gclk_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ENDS
