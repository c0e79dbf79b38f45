.subckt vdd_monitor VDD VSS VDDL VREF VDD_OK

* DETECTOR
* XMP conducts once VDD exceeds VREF by a PMOS threshold plus its overdrive at
* the sink's current. The sink is enabled only while VDD is not valid, so the
* monitor draws leakage alone once VDD is valid, and the trip point has hysteresis.
XMP x VREF VDD VDD sg13_hv_pmos w=1.5u l=4u ; three times the sink's W/L, trip near 2.45 V
XMS x VREF sink VSS sg13_hv_nmos w=0.5u l=4u
XMSE sink okb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMSK sink okb x VDD sg13_hv_pmos w=0.5u l=0.5u ; holds the sink node at x while disabled, so it never floats

* WIRING
XCW1 x VSS cparasitic c=20f
XCW2 okb VSS cparasitic c=10f
XCW3 ok VSS cparasitic c=20f
XCW4 y VSS cparasitic c=20f

* VDD-DOMAIN INVERTERS
XMN1 okb x VSS VSS sg13_hv_nmos w=0.5u l=1u
XMP1 okb x VDD VDD sg13_hv_pmos w=0.5u l=1u
XMN2 ok okb VSS VSS sg13_hv_nmos w=0.5u l=1u
XMP2 ok okb VDD VDD sg13_hv_pmos w=0.5u l=1u

* TO THE LOGIC RAIL
* An open drain against a weak pull-up, so the logic side reads not valid
* whenever VDD is absent.
XMO y ok VSS VSS sg13_hv_nmos w=1u l=0.5u
XMPU1 y VSS pu VDDL sg13_hv_pmos w=0.5u l=40u ; two long devices, tens of nA from VDDL while VDD is valid
XMPU2 pu VSS VDDL VDDL sg13_hv_pmos w=0.5u l=40u
XINV VDD_OK y VDDL VSS sg13g2_inv_1

.ends vdd_monitor
