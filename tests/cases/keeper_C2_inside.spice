* keeper_C2_inside.spice
* ----------------------------------------------------------------------
* C2 with a keeper just weak enough to pass
* ----------------------------------------------------------------------

.subckt C2 A B Y VDD VSS

* set and reset stacks on the storage node
XNA  n   A  sn   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XNB  sn  B  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XPA  n   A  sp   VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XPB  sp  B  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* keeper pull-up 0.68/0.4 um, 17 mV of flip margin at sf 3.6 V 125 C
XKN  n   Y  VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XKP  n   Y  VDD  VDD  sg13_hv_pmos  w=0.68u l=0.4u   ng=1

* output inverter
XON  Y   n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XOP  Y   n  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends C2
