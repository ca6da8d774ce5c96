* keeper_C2_no_node.spice
* ----------------------------------------------------------------------
* C2 whose storage node is named m, not n
* ----------------------------------------------------------------------

.subckt C2 A B Y VDD VSS

* set and reset stacks on the storage node
XNA  m   A  sn   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XNB  sn  B  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XPA  m   A  sp   VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XPB  sp  B  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* keeper: long gates, so either stack overpowers it
XKN  m   Y  VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XKP  m   Y  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1

* output inverter
XON  Y   m  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XOP  Y   m  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends C2
