.subckt nodea_precharge VDD VSS NODEA COMP IBIAS PRE PREB

* REPLICA STACK
* The unit diode runs at 50 to 75 nA a device against 10 nA in the array and the
* helper replica at a fifth of the helper's current, so the stack lands below node A.
XMR IBIAS IBIAS helper VSS sg13_hv_nmos w=20u l=1u ; follower replica
XQH helper helper unit VSS npn13G2 Nx=1 selft=0 ; helper replica
XQU1 unit unit VSS VSS npn13G2 Nx=8 selft=0 ; unit diode, 40 emitters in five devices
XQU2 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU3 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU4 unit unit VSS VSS npn13G2 Nx=8 selft=0
XQU5 unit unit VSS VSS npn13G2 Nx=8 selft=0

* FOLLOWER
XMF VDD follow NODEA VSS sg13_hv_nmos w=4u l=1u ; a fifth of XMR, so node A lands low
XMON follow PREB IBIAS VDD sg13_hv_pmos w=2u l=0.5u
XMOFF follow PREB VSS VSS sg13_hv_nmos w=1u l=0.5u

* LEAD RESISTOR SHORTED
* Node A then charges the lead capacitor alone, and no drop across the resistor
* is left to fall away when the follower lets go.
XMSH COMP PRE VSS VSS sg13_hv_nmos w=2u l=0.5u

.ends nodea_precharge
