.subckt vdd_monitor VDD VSS VDDL VREF EN VDD_OK

* SUPPLY PRESENT
* Compares VDD with VREF at nanoamperes and holds the filter through power-down.
* The sink is enabled only while VDD is not present, so once it is the comparator
* draws leakage alone, and it keeps reporting present down to about 0.4 V.
XMP x VREF VDD VDD sg13_hv_pmos w=4u l=1u ; about 30 times the sink's W/L, present from about 2 V
XMS x VREF sink VSS sg13_hv_nmos w=0.5u l=8u
XMSE sink presb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMSK sink presb x VDD sg13_hv_pmos w=0.5u l=0.5u ; holds the sink node at x while disabled, so it never floats
XNP1 presb x VSS VSS sg13_hv_nmos w=0.5u l=1u
XPP1 presb x VDD VDD sg13_hv_pmos w=0.5u l=1u
XNP2 pres presb VSS VSS sg13_hv_nmos w=0.5u l=1u
XPP2 pres presb VDD VDD sg13_hv_pmos w=0.5u l=1u

* DIVIDER, POWERED WHILE EN OR SETTLED
* rhigh throughout, so the trip rests on resistor ratios. The tap tc sits near 0.7 VDD
* and biases the collector cascodes. XHY shorts XR1H once VDD is valid: about 2.5 %
* of hysteresis.
XSW top off VDD VDD sg13_hv_pmos w=2u l=1u ; long, for its off leakage in power-down
XR1H top t1 VSS rhigh w=0.5u l=47.3u ; 140 kohm
XR1A t1 tc VSS rhigh w=0.5u l=501u ; 1.48 Mohm
XR1B tc xd VSS rhigh w=0.5u l=470u ; 1.39 Mohm
XR2 xd VSS VSS rhigh w=0.5u l=812u ; 2.4 Mohm
XHY top acc_okb t1 VDD sg13_hv_pmos w=0.5u l=0.5u

* DIVIDER COMPENSATION
* The two capacitors split a step of VDD as the resistors split it, with the tap a
* little low, so at EN the tap starts just under its final value and the comparator
* is valid within a few hundred nanoseconds instead of a megohm time constant.
XCT t1 xd cap_cmim w=14u l=14u ; about 0.3 pF
XCB xd VSS cap_cmim w=6u l=6u ; about 0.26 pF, with the bases' own 0.13 pF

* BANDGAP COMPARATOR
* At the trip both sides carry about 0.2 uA, and the tap sits at VBE plus the
* amplified delta-VBE of the 1:8 area ratio, about 1.03 V, which R_t/R_e sets free of
* temperature. Below the trip Q2 carries more and C2 is low. Four devices a side
* average the kit's per-instance area mismatch.
XQ1A k1 xd e VSS npn13G2 Nx=1 selft=0
XQ1B k1 xd e VSS npn13G2 Nx=1 selft=0
XQ1C k1 xd e VSS npn13G2 Nx=1 selft=0
XQ1D k1 xd e VSS npn13G2 Nx=1 selft=0
XQ2A k2 xd e2 VSS npn13G2 Nx=8 selft=0
XQ2B k2 xd e2 VSS npn13G2 Nx=8 selft=0
XQ2C k2 xd e2 VSS npn13G2 Nx=8 selft=0
XQ2D k2 xd e2 VSS npn13G2 Nx=8 selft=0
XRE e2 e VSS rhigh w=0.5u l=72.7u ; 215 kohm, delta-VBE over R_e sets the trip current
XRT e VSS VSS rhigh w=0.5u l=289u ; 855 kohm

* COLLECTOR CASCODES
* Keep VCB of every bipolar under about 0.3 V at 3.6 V instead of 2 V. The clamp, a
* wide follower on the same gate, holds C2 about 0.1 V above the cascode's knee when
* Q2 wins, so Q2's collector capacitance never loads C2 and the comparator flips in
* a few hundred nanoseconds from any state.
XMK1 c1 tc k1 VSS sg13_hv_nmos w=1u l=0.5u
XMK2 c2 tc k2 VSS sg13_hv_nmos w=1u l=0.5u
XMKC VDD tc c2 VSS sg13_hv_nmos w=16u l=0.5u

* MIRROR LOAD
XMD c1 c1 VDD VDD sg13_hv_pmos w=3u l=3u ; 13 mV of threshold sigma at VDD, and a light diode node
XMO c2 c1 VDD VDD sg13_hv_pmos w=3u l=3u
XMOFF1 c1 on VDD VDD sg13_hv_pmos w=0.5u l=0.5u ; mirror off in power-down
XMOFF2 c2 off VSS VSS sg13_hv_nmos w=0.5u l=0.5u ; not valid in power-down
* With the divider unpowered the cascodes are off, and the bipolars' collectors
* would float on junction leakage alone: hold them at VSS while off. Minimum size;
* off while the comparator runs, where each adds about 1 fF and leakage only.
XMK1OFF k1 off VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMK2OFF k2 off VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* DEFAULT PULL-DOWN
* Below about 1.2 V the bipolars carry nothing, so a small current that needs no
* bipolar holds C2 low and the comparator reports not valid at any VDD.
XRB top nb VSS rhigh w=0.5u l=3.38m ; 10 Mohm, 0.28 uA at 3.3 V
XMB nb nb VSS VSS sg13_hv_nmos w=5u l=1u
XMC c2 nb VSS VSS sg13_hv_nmos w=1u l=5u ; 1:25, about 8 nA at the trip

* COMPARATOR OUTPUT
* The first inverter's threshold sits near 0.6 VDD, above C2's clamped low level.
XNO1 acc_okb c2 VSS VSS sg13_hv_nmos w=0.5u l=2u
XPO1 acc_okb c2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XNO2 acc_ok acc_okb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPO2 acc_ok acc_okb VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* SETTLING BLANK AND POWER HOLD
* S follows EN through an RC of about 1.8 us both ways. The comparator may clear the
* filter only once SETTLED is high, about 1.3 us after EN rises; its result gates
* VDD_OK at once. It stays powered until SETTLED falls, so a low EN shorter than
* about 1.2 us (a reset pulse) leaves it settled; once it is off, S is cleared, so
* the next EN starts a whole blank.
XRS EN s VSS rhigh w=0.5u l=676u ; 2 Mohm
XCS s VSS cap_cmim w=25u l=25u ; about 0.9 pF
XMSR s off VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNS1 sb s VSS VSS sg13_hv_nmos w=0.5u l=1u
XPS1 sb s VDD VDD sg13_hv_pmos w=1.5u l=1u ; threshold near VDD/2
XNS2 settled sb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPS2 settled sb VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPW1 pw EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPW2 off settled pw VDD sg13_hv_pmos w=0.5u l=0.5u
XNW1 off EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNW2 off settled VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNW3 on off VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPW3 on off VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* POWER-GOOD FILTER
* F charges through R_f and is cleared at once while VDD is not present, or while the
* settled comparator reports not valid. Once DONE is high XPF holds F at VDD, so R_f
* carries no current in power-down; the clear overpowers it.
XRF VDD f VSS rhigh w=0.5u l=1.01m ; 3 Mohm, 4.6 us to DONE at tt
XCF f VSS cap_cmim w=36u l=36u ; about 2 pF
XMCLR f clr VSS VSS sg13_hv_nmos w=1u l=0.5u
XPF f doneb VDD VDD sg13_hv_pmos w=0.5u l=2u
XND1 doneb f VSS VSS sg13_hv_nmos w=0.5u l=4u ; long, little crossover current while F rises
XPD1 doneb f VDD VDD sg13_hv_pmos w=1.5u l=4u
XND2 done doneb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPD2 done doneb VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* CLEAR
* t is low while EN, settled and not valid; clr is high while t is low or VDD is not present.
XPT1 t settled VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPT2 t acc_okb VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPT3 t EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XNT1 t settled nt1 VSS sg13_hv_nmos w=0.5u l=0.5u
XNT2 nt1 acc_okb nt2 VSS sg13_hv_nmos w=0.5u l=0.5u
XNT3 nt2 EN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPC1 clr t VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPC2 clr pres VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XNC1 clr t nc VSS sg13_hv_nmos w=0.5u l=0.5u
XNC2 nc pres VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* VALID: FILTER DONE AND COMPARATOR VALID
XPK1 pk doneb VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPK2 okv acc_okb pk VDD sg13_hv_pmos w=0.5u l=0.5u
XNK1 okv doneb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNK2 okv acc_okb VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* TO THE LOGIC RAIL
* An inverter on VDDL with its gates at VDD level drives y both ways. With VDD
* absent its input rests at VSS, so y is high and the logic reads not valid.
XNL y okv VSS VSS sg13_hv_nmos w=1u l=0.45u
XPL y okv VDDL VDDL sg13_hv_pmos w=2u l=0.45u
XINV VDD_OK y VDDL VSS sg13g2_inv_1

* WIRING
XCW1 x VSS cparasitic c=20f
XCW2 c2 VSS cparasitic c=20f
XCW3 okv VSS cparasitic c=10f
XCW4 y VSS cparasitic c=20f

.ends vdd_monitor
