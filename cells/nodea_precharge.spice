.subckt nodea_precharge VDD VSS NODEA COMP IBIAS PRE PREB

* REPLICA STACK
* The helper replica runs at a tenth of the helper's current on four emitters, and
* the follower is a fifth of its replica. With 1 uA in the follower, node A lands
* 50 to 100 mV under its final value at every corner, so the precharge errs low.
XMR IBIAS IBIAS helper VSS sg13_hv_nmos w=20u l=1u ; follower replica
XQH helper helper unit VSS npn13G2 Nx=1 selft=0 ; helper replica
XQU1 unit unit VSS VSS npn13G2 Nx=8 selft=0 ; unit replica, 40 emitters at 40 to 80 nA each
XQU2 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU3 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU4 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU5 unit unit VSS VSS npn13G2 Nx=8 selft=0

* FOLLOWER
XMF VDD follow NODEA VSS sg13_hv_nmos w=4u l=1u ; a fifth of XMR, never larger
XMON follow PREB IBIAS VDD sg13_hv_pmos w=2u l=0.5u
XMOFF follow PREB VSS VSS sg13_hv_nmos w=1u l=0.5u

* LEAD RESISTOR SHORTED
* Node A then charges the lead capacitor alone, and no drop across the resistor
* is left to fall away when the follower lets go.
XMSH COMP PRE VSS VSS sg13_hv_nmos w=2u l=0.5u

.ends nodea_precharge
