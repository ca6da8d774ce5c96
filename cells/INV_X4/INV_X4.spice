* INV_X4.spice
* ----------------------------------------------------------------------
* Thick-oxide inverter, four fingers a side
* ----------------------------------------------------------------------

.subckt INV_X4 A Y VDD VSS
XMN1  Y  A  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMN2  Y  A  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMN3  Y  A  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMN4  Y  A  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XMP1  Y  A  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XMP2  Y  A  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XMP3  Y  A  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XMP4  Y  A  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends INV_X4
