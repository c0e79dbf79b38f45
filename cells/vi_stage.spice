.subckt vi_stage VDD VSS VSSR GATE S NODEA IB_OPAMP IB_BUF IB_HELPER IB_VCAS EN ENB

* PASS DEVICE
XMN DBOT GATE S VSS sg13_hv_nmos w=40u l=1u ng=4 ; weak inversion, keeps the gate near 2.2 V at slow

* REFERENCE RESISTOR
XR1 S R1 VSS rppd w=1u l=486u ; 125 kohm, same piece as the vcas_bias replica
XR2 R1 R2 VSS rppd w=1u l=486u
XR3 R2 VSSR VSS rppd w=1u l=486u

* MIRROR INPUT
XMP1 M1 DTOP VDD VDD sg13_hv_pmos w=10u l=1u ; mirror unit, 3.2 uA
XMC1 DTOP DBOT M1 M1 sg13_hv_pmos w=10u l=1u ; cascode unit, body on source so every cascode has the same VSG
XRB DTOP DBOT VSS rppd w=1u l=389u ; 100 kohm, 0.32 V of VSD on the mirror devices, tracks the reference resistor

* NODE A OUTPUT
XMP2 M2 DTOP VDD VDD sg13_hv_pmos w=10u l=1u
XMC2 NODEA DBOT M2 M2 sg13_hv_pmos w=10u l=1u

* BIAS COPIES
XMP4 M4 DTOP VDD VDD sg13_hv_pmos w=5u l=1u ; half unit, 1.6 uA for the op-amp
XMC4 IB_OPAMP DBOT M4 M4 sg13_hv_pmos w=5u l=1u
XMP5 M5 DTOP VDD VDD sg13_hv_pmos w=10u l=1u
XMC5 IB_BUF DBOT M5 M5 sg13_hv_pmos w=10u l=1u
XMP6 M6 DTOP VDD VDD sg13_hv_pmos w=15u l=1u ; one and a half units, 19.2 uA of helper sink for the base-line pole
XMC6 IB_HELPER DBOT M6 M6 sg13_hv_pmos w=15u l=1u
XMP7 M7 DTOP VDD VDD sg13_hv_pmos w=40u l=1u ; four units for the VCAS replica, whose current sets how fast VCAS recovers
XMC7 IB_VCAS DBOT M7 M7 sg13_hv_pmos w=40u l=1u

* POWER-DOWN
XMD1 DTOP EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD2 DBOT EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD3 GATE ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

* WIRING
XCW1 GATE VSS cparasitic c=20f
XCW2 S VSS cparasitic c=30f
XCW3 DTOP VSS cparasitic c=20f
XCW4 DBOT VSS cparasitic c=20f
.ends
