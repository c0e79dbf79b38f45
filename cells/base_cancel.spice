.subckt base_cancel VDD VSS NODEA IBIAS ENB

* REPLICA HELPER
* A quarter of the helper's emitter current on the same single emitter, whose base
* current the mirror multiplies by four. Collector on VDD with the base one diode
* drop below it keeps VCB at the diode's VSG (0.3 to 0.65 V) and VCE under 1.6 V,
* so avalanche adds little base current.
XQR VDD rbase remit VSS npn13G2 Nx=1 selft=0
XMS remit IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ; a quarter of the helper sink, 4.8 uA at tt

* BASE-CURRENT MIRROR
XMD rbase rbase src VDD sg13_hv_pmos w=5u l=1u ; weak inversion, small VSG; 1 um keeps the copy within 5 % over VSD
XMO NODEA rbase src VDD sg13_hv_pmos w=20u l=1u ng=4 ; 1:4 into node A, four fingers of the diode

* POWER-DOWN
* The gate rests at VSS, not VDD. At wake it then settles from the fast side, with
* the diode in strong inversion, instead of being slewed down by nanoamperes. The
* mirror's gate area sets the tail (copy within 10 % about 0.4 us after EN).
XME src ENB VDD VDD sg13_hv_pmos w=2u l=0.5u ; opens both sources
XMG rbase ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends base_cancel
