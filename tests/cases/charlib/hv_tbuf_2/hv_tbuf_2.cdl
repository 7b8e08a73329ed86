* hv_tbuf_2: a test buffer of the characterizer's tests, not a library cell. Two thick-oxide inverter
* stages: stage 1 (A -> n1) N 1/0.45 um, P 2/0.40 um; stage 2 (n1 -> X) N 2/0.45 um, P 4/0.40 um.
* Written by hand; its extracted form is written by tests/cases/charlib/make_case.py.
.SUBCKT hv_tbuf_2 A X VDD VSS VNW VSUB
*.PININFO A:I X:O VDD:B VSS:B VNW:B VSUB:B
MN0 n1 A VSS VSUB sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
MP0 n1 A VDD VNW sg13_hv_pmos m=1 w=2.0u l=0.40u ng=1
MN1 X n1 VSS VSUB sg13_hv_nmos m=1 w=2.0u l=0.45u ng=1
MP1 X n1 VDD VNW sg13_hv_pmos m=1 w=4.0u l=0.40u ng=1
R0 VSS VSUB ptap1 A=2.664p P=17.76u
R1 VDD VNW ntap1 A=0.657p P=4.98u
.ENDS
