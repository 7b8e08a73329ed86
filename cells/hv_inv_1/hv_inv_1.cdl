* hv_inv_1: 3.3 V thick-oxide inverter, drive 1. Hand-written schematic (not derived from layout).
* Devices: sg13_hv_nmos at L = kit Gat.a3 (0.45 um), sg13_hv_pmos at L = kit Gat.a4 (0.40 um);
* W at or above the rule file's narrow floor (config/unleak.yaml, narrow.min_width).
* The p+ guard ring is a ptap1 device (tie net VSS, substrate sub!); the NWell tie is an ntap1
* device (tie net VDD, well net nw). A and P of the tap devices are the drawn tie areas and perimeters.
.SUBCKT hv_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS sub! sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MP0 Y A VDD nw sg13_hv_pmos m=1 w=2.0u l=0.40u ng=1
* TODO(layout): tap device lines with the drawn A and P
.ENDS
