.subckt vcas_bias VDD VSS IBIAS VCAS EN ENB

* REPLICA
* IBIAS carries two reference units and one start-bias copy, 8.8 uA at tt. The start
* bias brings VCAS up during the precharge, and its 2:1 spread moves the collectors
* only between 0.37 and 0.42 V.
XM1 IBIAS IBIAS SRC VSS sg13_hv_nmos w=88u l=0.5u ng=11 ; reference group cascode's current density
XR1 SRC VSS VSS rppd w=1u l=176u ; 45.5 kohm, 0.4 V at tt that tracks the reference resistor
XRF IBIAS VCAS VSS rppd w=1u l=39u ; 10 kohm, keeps gate-line kicks off the replica

* GATE-LINE BYPASS
* The code load swings the cascode drains by up to 0.7 V, and the kick on VCAS reaches
* node A through the reference collector. The capacitor keeps the mirror loop's
* ringing after the load short.
XCV VSS VCAS VSS VSS sg13_hv_nmos w=16u l=14u ; about 1 pF once VCAS is above threshold, less while it rises

* POWER-DOWN
XMD1 VCAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMD2 IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends
