* kuslice__tap_1 schematic
* The nwell is tied to VPWR and the substrate to VGND inside the cell, so it has no VPB or VNB port.
.SUBCKT kuslice__tap_1 VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS
