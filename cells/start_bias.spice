.subckt start_bias VDD VSS IB_OPAMP IB_REPLICA IB_VCAS PBIAS EN BOOSTB PREB

* RESISTOR BIAS
* rppd rather than rhigh, for a spread of about 2:1 over the corners rather than 4:1.
XMD PBIAS PBIAS VDD VDD sg13_hv_pmos w=4u l=1u ; small gate, so PBIAS settles within about 80 ns of EN
XR1 PBIAS r1 VSS rppd w=0.5u l=1000u ; 1 Mohm in all, 2.4 uA at tt, 1.6 to 3.1 uA over the corners
XR2 r1 r2 VSS rppd w=0.5u l=1000u
XMS r2 EN VSS VSS sg13_hv_nmos w=2u l=0.5u

* OP-AMP BIAS
* The trickle stays on with EN, so the reference loop can always restart; the rest
* speeds its start-up while BOOST is high, the first wake-up periods.
XMO IB_OPAMP PBIAS VDD VDD sg13_hv_pmos w=1u l=1u ; trickle, 0.6 uA at tt
XMB ob PBIAS VDD VDD sg13_hv_pmos w=7u l=1u ; 4.2 uA more at start-up
XSB IB_OPAMP BOOSTB ob VDD sg13_hv_pmos w=2u l=0.5u

* PRECHARGE COPIES, DURING PRE ONLY
XMR rb PBIAS VDD VDD sg13_hv_pmos w=4u l=1u ; node-A replica
XSR IB_REPLICA PREB rb VDD sg13_hv_pmos w=2u l=0.5u
XMV vb PBIAS VDD VDD sg13_hv_pmos w=16u l=1u ; four times the bias, raises VCAS before the reference is up
XSV IB_VCAS PREB vb VDD sg13_hv_pmos w=2u l=0.5u

* POWER-DOWN
XMPD PBIAS EN VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends start_bias
