* hv_inv_1: 3.3 V thick-oxide inverter, drive 1. Schematic written as text: the transistors, their sizes
* and the nets are not derived from the layout; the ptap1/ntap1 A and P (below) are.
* Devices: sg13_hv_nmos at L = kit Gat.a3 (0.45 um), sg13_hv_pmos at L = kit Gat.a4 (0.40 um);
* W at or above the rule file's narrow floor (config/unleak.yaml, narrow.min_width).
* Body ports: VNW is the NWell, VSUB the substrate under the guard ring; a parent ties all VNW of one
* NWell together and all VSUB together (internal nets; they are not pins of the LEF or Verilog).
* The p+ guard ring is a ptap1 device (tie net VSS, substrate VSUB); the n+ well tie is an ntap1
* device (tie net VDD, well VNW). A and P of the tap devices are the drawn tie areas and perimeters,
* measured on the layout (the kit LVS compares them exactly): ring 2.15 x 2.89 um outside with a
* 1.55 x 2.29 um hole; well tie 2.19 x 0.30 um.
.SUBCKT hv_inv_1 A Y VDD VSS VNW VSUB
*.PININFO A:I Y:O VDD:B VSS:B VNW:B VSUB:B
MN0 Y A VSS VSUB sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MP0 Y A VDD VNW sg13_hv_pmos m=1 w=2.0u l=0.40u ng=1
R0 VSS VSUB ptap1 A=2.664p P=17.76u
R1 VDD VNW ntap1 A=0.657p P=4.98u
.ENDS
