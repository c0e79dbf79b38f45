.subckt vcas_bias VDD VSS IBIAS VCAS EN ENB

* REPLICA
XM1 IBIAS IBIAS SRC VSS sg13_hv_nmos w=64u l=0.5u ng=8 ; 6.4 uA, at the reference group cascode's current density
XR1 SRC VSS VSS rppd w=1u l=486u ; two thirds of the reference resistor's pieces in parallel, 0.4 V that tracks it
XR2 SRC VSS VSS rppd w=1u l=486u
XRF IBIAS VCAS VSS rppd w=1u l=39u ; 10 kohm, keeps gate-line kicks off the replica

* POWER-DOWN
XMD1 VCAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD2 IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends
