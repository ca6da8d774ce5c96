* TIEHL.spice
* ----------------------------------------------------------------------
* Constant high and low outputs, no gate on a rail
* ----------------------------------------------------------------------

.subckt TIEHL HI LO VDD VSS

* HI: PMOS held on by a diode-connected NMOS
XHN   low   low   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XHP   HI    low   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* LO: NMOS held on by a diode-connected PMOS
XLP   high  high  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XLN   LO    high  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
.ends TIEHL
