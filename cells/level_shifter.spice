.subckt level_shifter VDD VSS VDDL IN OUT OUTB

* INPUT COMPLEMENT
XINV inb IN VDDL VSS sg13g2_inv_1

* PULL-DOWNS
XMN1 a IN VSS VSS sg13_hv_nmos w=2u l=0.45u ; at least 50 uA at VDDL 1.08 V, seven times the limit
XMN2 b inb VSS VSS sg13_hv_nmos w=2u l=0.45u

* CURRENT-LIMITED LATCH
* Each pull-up is a short PMOS under a long one with its gate on VSS, so a pull-down
* fights at most about 7 uA at any VDD and wins by construction. The latch is
* symmetric and has no power-up preference, because every user gates its output
* with EN from the ratioed enable shifter.
XML1 sa VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ; 2 to 7 uA over VDD, process and temperature
XML2 sb VSS VDD VDD sg13_hv_pmos w=0.5u l=10u
XMP1 a b sa VDD sg13_hv_pmos w=1u l=0.45u ; short, light load on the latch nodes
XMP2 b a sb VDD sg13_hv_pmos w=1u l=0.45u

* KEEPERS
* With VDDL absent both pull-downs are off; the keepers then hold the low node,
* which would otherwise float to mid-rail by leakage and open the output
* inverter from VDD to VSS. They only help the pull-downs when the latch flips.
XMK1 a b VSS VSS sg13_hv_nmos w=0.5u l=1u
XMK2 b a VSS VSS sg13_hv_nmos w=0.5u l=1u

* OUTPUT INVERTERS
XMN3 OUT a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP3 OUT a VDD VDD sg13_hv_pmos w=1u l=0.45u
XMN4 OUTB b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP4 OUTB b VDD VDD sg13_hv_pmos w=1u l=0.45u

.ends level_shifter
