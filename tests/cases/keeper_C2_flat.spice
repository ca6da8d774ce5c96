* keeper_C2_flat.spice
* ----------------------------------------------------------------------
* Flat C2 in extracted form, with wiring capacitors
* ----------------------------------------------------------------------

.subckt C2 A B Y VDD VSS
X0 n A sn VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.102p
+ ps=1.88u pd=0.94u pre_layout=0
X1 sn B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.102p ad=0.204p ps=0.94u pd=1.88u pre_layout=0
X2 n A sp VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.204p ps=3.08u pd=1.54u pre_layout=0
X3 sp B VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.204p ad=0.408p ps=1.54u pd=3.08u pre_layout=0
X4 n Y VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u pre_layout=0
X5 n Y VDD VDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u pre_layout=0
X6 Y n VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u pre_layout=0
X7 Y n VDD VDD sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u pre_layout=0
Cw0 n VSS 0.842f
Cw1 n Y 0.117f
Cw2 Y VSS 0.653f
Cw3 VDD Y 0.281f
Cw4 A VSS 0.395f
Cw5 B VSS 0.402f
Cw6 sn VSS 0.091f
Cw7 VDD sp 0.134f
Cw8 VDD VSS 1.96f
Cw9 VSS w_float 0.05f
Rfloat0 w_float 0 1e15
.ends C2
