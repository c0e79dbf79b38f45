.subckt en_shifter VDD VSS IN EN ENB

* RATIOED INPUT STAGE
* A plain pull-down against a weak load, not a latch: with IN low or VDDL absent
* the load pulls X to VDD, so EN resolves low with no state to lose. The load
* alone lags a fast VDD ramp in the cold, which would raise EN during the ramp;
* the capacitor from X to VDD holds X near VDD then. Its PLUS terminal, with
* the model's 55 mohm series resistor, is on VDD: on X, where nothing else is
* stiff, that resistor stopped the operating point of the whole core at sf, -40 C.
XMN x IN VSS VSS sg13_hv_nmos w=4u l=0.5u ; wins over the load at VDDL 1.08 V, ss, -40 C
XMP x VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ; about 1 uA, only while IN is high
XCX VDD x cap_cmim w=8u l=8u ; about 0.1 pF, eight times X's own: X follows a VDD ramp; the model's series resistor sits on VDD

* OUTPUT INVERTERS
XMN1 EN x VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP1 EN x VDD VDD sg13_hv_pmos w=2u l=0.5u
XMN2 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.5u

.ends en_shifter
