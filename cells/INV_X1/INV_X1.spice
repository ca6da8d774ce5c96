* INV_X1.spice
* ----------------------------------------------------------------------
* Thick-oxide inverter, one finger each
* ----------------------------------------------------------------------

.subckt INV_X1 A Y VDD VSS
XMN  Y  A  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMP  Y  A  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends INV_X1
