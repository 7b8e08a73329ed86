* hv_tap: substrate and well ties on the rails of the 3.3 V row. Hand-written schematic.
.SUBCKT hv_tap VDD VSS
* TODO(layout): ptap1 and ntap1 device lines with the drawn A and P
.ENDS
