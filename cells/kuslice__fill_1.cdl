* kuslice__fill_1 schematic
.SUBCKT kuslice__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
