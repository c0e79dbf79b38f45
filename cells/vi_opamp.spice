.subckt vi_opamp VDD VSS INP INN OUT IBIAS EN ENB SENSE

* BIAS
XMB1 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ; takes the loop's copy and the start bias, 6.4 uA at start-up, 2.2 uA in RUN
XMB2 PBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u
XMB3 PBIAS PBIAS VDD VDD sg13_hv_pmos w=8u l=2u

* INPUT STAGE
XMT TAIL PBIAS VDD VDD sg13_hv_pmos w=8u l=2u
XM1 X INP TAIL TAIL sg13_hv_pmos w=20u l=1u ; weak inversion for gm, wide for offset
XM2 Y INN TAIL TAIL sg13_hv_pmos w=20u l=1u
XM3 Y Y VSS VSS sg13_hv_nmos w=4u l=2u
XM4 X Y VSS VSS sg13_hv_nmos w=4u l=2u

* OUTPUT STAGE
XM6 OUT X VSS VSS sg13_hv_nmos w=16u l=2u ; four times XM4 at four times its current, no systematic offset
XM5 OUT PBIAS VDD VDD sg13_hv_pmos w=16u l=2u ; twice the tail, for the second pole and the start-up slew

* OUTPUT-STAGE SENSE
* A quarter of XM6's current, for the bias-ready detector: none while the output
* sits at its upper rail.
XMSE SENSE X VSS VSS sg13_hv_nmos w=4u l=2u

* COMPENSATION
XRZ X Z VSS rppd w=1u l=78u ; about 20 kohm, left-half-plane zero near the unity-gain frequency
XCC Z OUT cap_cmim w=13u l=13u ; about 0.26 pF

* POWER-DOWN
XMD1 IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD2 PBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u
XMD3 X ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD4 OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

* WIRING
XCW1 X VSS cparasitic c=10f
XCW2 OUT VSS cparasitic c=20f
.ends
