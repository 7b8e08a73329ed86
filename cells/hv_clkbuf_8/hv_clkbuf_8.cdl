* hv_clkbuf_8: 3.3 V thick-oxide clock buffer, drive 8 (X = A). Schematic written as text: the
* transistors, their sizes and the nets are not derived from the layout; the ptap1/ntap1 A and P
* (below) are.
* Stage 1 (A -> n1): two fingers of NMOS W 0.8 um and PMOS W 2.16 um each. Stage 2 (n1 -> X): eight
* fingers of NMOS W 0.9 um and PMOS W 2.16 um each (2.16 um: the full PMOS window of the row). Each
* stage is written as one device of the total W with ng = fingers (the kit LVS combines the parallel
* fingers of the layout into one device of the summed W and compares W exactly; ng is not compared;
* m would multiply W).
* Devices: sg13_hv_nmos at L = kit Gat.a3 (0.45 um), sg13_hv_pmos at L = kit Gat.a4 (0.40 um);
* W per finger at or above the rule file's narrow floor (config/unleak.yaml, narrow.min_width).
* Body ports: VNW is the NWell, VSUB the substrate under the guard ring; a parent ties all VNW of one
* NWell together and all VSUB together (internal nets; they are not pins of the LEF or Verilog).
* The p+ guard ring around the NMOS of both stages is a ptap1 device (tie net VSS, substrate VSUB); the
* n+ well tie is an ntap1 device (tie net VDD, well VNW). A and P of the tap devices are the drawn tie
* areas and perimeters, measured on the layout (the kit LVS compares them exactly): ring 10.13 x 2.89 um
* outside with a 9.53 x 2.29 um hole; well tie 10.35 x 0.30 um. The stages have NMOS of different W
* per finger, so each has its own Activ (21 sites wide with one shared Activ, 22 sites as drawn).
.SUBCKT hv_clkbuf_8 A X VDD VSS VNW VSUB
*.PININFO A:I X:O VDD:B VSS:B VNW:B VSUB:B
MN0 n1 A VSS VSUB sg13_hv_nmos m=1 w=1.6u l=0.45u ng=2
MP0 n1 A VDD VNW sg13_hv_pmos m=1 w=4.32u l=0.40u ng=2
MN1 X n1 VSS VSUB sg13_hv_nmos m=1 w=7.2u l=0.45u ng=8
MP1 X n1 VDD VNW sg13_hv_pmos m=1 w=17.28u l=0.40u ng=8
R0 VSS VSUB ptap1 A=7.452p P=49.68u
R1 VDD VNW ntap1 A=3.105p P=21.3u
.ENDS
