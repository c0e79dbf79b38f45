.subckt base_cancel VDD VSS NODEA IBIAS ENB

* REPLICA HELPER
* A quarter of the helper's emitter current on the same single emitter, whose base
* current the mirror multiplies by four.
XQR rcol rbase remit VSS npn13G2 Nx=1 selft=0
XMS remit IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ; a quarter of the helper sink, 4.8 uA at tt

* COLLECTOR CASCODE
* The cascode's gate sits one NMOS diode above the replica's base, so the collector
* never rises more than that diode's drop above the base. A collector on VDD would
* conduct with nearly the whole supply across it while the emitter catches up after
* EN, against the npn13G2's 1.6 V.
XMK VDD gate rcol VSS sg13_hv_nmos w=10u l=0.5u ; twenty times XML's W/L at about 700 times its current, VCB -0.04 to -0.10 V
XML gate gate rbase VSS sg13_hv_nmos w=1u l=1u ; carries the base current alone

* BASE-CURRENT MIRROR
XMD gate gate src VDD sg13_hv_pmos w=5u l=1u ; weak inversion, small VSG; 1 um keeps the copy within 5 % over VSD
XMO NODEA gate src VDD sg13_hv_pmos w=20u l=1u ng=4 ; 1:4 into node A, four fingers of the diode

* POWER-DOWN
* The gate rests at VSS, not VDD. At wake it then settles from the fast side, with
* the diode in strong inversion, instead of being slewed down by nanoamperes. The
* mirror's gate area sets the tail. Base and collector rest at VSS too, so the
* cascode lifts the collector only as far as the gate allows.
XME src ENB VDD VDD sg13_hv_pmos w=2u l=0.5u ; opens both sources
XMG gate ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMGB rbase ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMGC rcol ENB VSS VSS sg13_hv_nmos w=0.5u l=0.5u

.ends base_cancel
