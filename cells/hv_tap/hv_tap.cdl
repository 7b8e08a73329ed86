* hv_tap: substrate and well ties on the rails of the 3.3 V row. Schematic written as text: the devices
* and nets are not derived from the layout; the ptap1/ntap1 A and P are the drawn tie areas and
* perimeters, measured on the layout (the kit LVS compares them exactly).
* Body ports VNW (NWell) and VSUB (substrate) as in every row cell.
* ptap1: p+ tie 0.75 x 2.89 um on VSS; ntap1: n+ tie 0.75 x 0.30 um on VDD in the NWell.
.SUBCKT hv_tap VDD VSS VNW VSUB
*.PININFO VDD:B VSS:B VNW:B VSUB:B
R0 VSS VSUB ptap1 A=2.1675p P=7.28u
R1 VDD VNW ntap1 A=0.225p P=2.1u
.ENDS
