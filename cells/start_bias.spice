.subckt start_bias VDD VSS IB_OPAMP IB_REPLICA IB_VCAS EN

* RESISTOR BIAS
* rppd rather than rhigh, for a spread of about 2:1 over the corners rather than 4:1.
XMD pbias pbias VDD VDD sg13_hv_pmos w=4u l=1u ; small gate, so pbias settles within about 80 ns of EN
XR1 pbias r1 VSS rppd w=0.5u l=1000u ; 1 Mohm in all, 2.4 uA at tt, 1.6 to 3.1 uA over the corners
XR2 r1 r2 VSS rppd w=0.5u l=1000u
XMS r2 EN VSS VSS sg13_hv_nmos w=2u l=0.5u

* COPIES
XMO IB_OPAMP pbias VDD VDD sg13_hv_pmos w=8u l=1u ; twice the bias, sets the op-amp's slew at EN
XMR IB_REPLICA pbias VDD VDD sg13_hv_pmos w=4u l=1u
XMV IB_VCAS pbias VDD VDD sg13_hv_pmos w=8u l=1u ; twice the bias, raises VCAS before the reference is up

* POWER-DOWN
XMPD pbias EN VDD VDD sg13_hv_pmos w=1u l=0.5u
.ends start_bias
