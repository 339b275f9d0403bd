* kuslice__fill_2 schematic
.SUBCKT kuslice__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:B VNB:B VPB:B VPWR:B
.ENDS
