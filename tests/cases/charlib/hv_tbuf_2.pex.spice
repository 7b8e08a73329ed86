* hv_tbuf_2: a test buffer written by hand in the form klayout-pex 2.5D (--mode RC) gives an extracted
* cell: device calls on sub-nodes NET.Pk.Layer, wire resistors between sub-nodes NET.$k.Layer, and
* capacitors to the rails, the substrate, the NWell node and between signal nets. Two inverter stages
* with the inner net n1; the NWell is the inner node \$9, tied to VDD by an ntap1; the substrate sub! is
* a port, tied to VSS by a ptap1. Values are of the size kpex gave on hv_inv_1, not measured on a layout.
.SUBCKT hv_tbuf_2 VSS X A VDD sub!
X$1 n1.P0.nSD A.P0.GatPoly VSS.P0.nSD sub! sg13_hv_nmos w=1e-06 l=4.5e-07
+ as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
X$2 n1.P0.pSD A.P1.GatPoly VDD.P0.pSD \$9 sg13_hv_pmos w=2e-06 l=4e-07
+ as=7.3e-13 ad=7.3e-13 ps=4.73e-06 pd=4.73e-06
X$3 X.P0.nSD n1.P0.GatPoly VSS.P0.nSD sub! sg13_hv_nmos w=2e-06 l=4.5e-07
+ as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
X$4 X.P0.pSD n1.P1.GatPoly VDD.P0.pSD \$9 sg13_hv_pmos w=4e-06 l=4e-07
+ as=1.46e-12 ad=1.46e-12 ps=8.73e-06 pd=8.73e-06
X$5 VDD.P0.nSD \$9 ntap1
X$6 VSS.P0.pSD sub! ptap1
Rext_1 A A.$0.Metal1 0.15
Rext_2 A.$0.Metal1 A.P0.GatPoly 11.2
Rext_3 A.$0.Metal1 A.P1.GatPoly 21.35
Rext_4 n1.P0.nSD n1.$0.Metal1 17
Rext_5 n1.P0.pSD n1.$0.Metal1 8.5
Rext_6 n1.$0.Metal1 n1.$1.Metal1 0.78
Rext_7 n1.$1.Metal1 n1.P0.GatPoly 11.2
Rext_8 n1.$1.Metal1 n1.P1.GatPoly 21.35
Rext_9 X X.$0.Metal1 0.15
Rext_10 X.$0.Metal1 X.P0.nSD 8.5
Rext_11 X.$0.Metal1 X.P0.pSD 4.25
Rext_12 VDD VDD.$0.Metal1 0.024
Rext_13 VDD.$0.Metal1 VDD.P0.pSD 4.25
Rext_14 VDD.$0.Metal1 VDD.P0.nSD 17
Rext_15 VSS VSS.$0.Metal1 0.027
Rext_16 VSS.$0.Metal1 VSS.P0.nSD 4.25
Rext_17 VSS.$0.Metal1 VSS.P0.pSD 8.5
Cext_1 A.$0.Metal1 VSS.$0.Metal1 0.35f
Cext_2 A.$0.Metal1 VDD.$0.Metal1 0.30f
Cext_3 A.P0.GatPoly sub! 0.12f
Cext_4 A.P1.GatPoly \$9 0.10f
Cext_5 A.$0.Metal1 n1.$0.Metal1 0.08f
Cext_6 n1.$0.Metal1 VSS.$0.Metal1 0.40f
Cext_7 n1.$0.Metal1 VDD.$0.Metal1 0.40f
Cext_8 n1.$1.Metal1 X.$0.Metal1 0.15f
Cext_9 n1.P0.GatPoly sub! 0.20f
Cext_10 n1.P1.GatPoly \$9 0.18f
Cext_11 X.$0.Metal1 VSS.$0.Metal1 0.55f
Cext_12 X.$0.Metal1 VDD.$0.Metal1 0.55f
Cext_13 X.P0.nSD sub! 0.25f
Cext_14 X.P0.pSD \$9 0.30f
Cext_15 \$9 VDD.$0.Metal1 0.60f
Cext_16 sub! VSS.$0.Metal1 0.50f
.ENDS hv_tbuf_2
