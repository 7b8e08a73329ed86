* hv_fill_1: fill of the 3.3 V row, 1 site(s) (0.48 um wide). Schematic written as text (not derived from the layout).
* No device: the cell carries the row's rails, NWell, ThickGateOx and pSD bands across a gap, nothing else.
* Body ports VNW (NWell) and VSUB (substrate) as in every row cell; nothing inside the cell connects to them.
.SUBCKT hv_fill_1 VDD VSS VNW VSUB
*.PININFO VDD:B VSS:B VNW:B VSUB:B
.ENDS
