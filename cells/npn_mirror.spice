.subckt npn_mirror VDD VSS VDDL NODEA BASE COMP IBIAS EN ENB

* BETA HELPER
* Collector on VDDL keeps VCB within -0.4 to +0.3 V; on VDD its avalanche
* current would flow back into node A and push every segment high.
XQH VDDL NODEA BASE VSS npn13G2 Nx=1 selft=0

* HELPER BIAS SINK
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ; takes the 4.8 uA copy
XMS BASE IBIAS VSS VSS sg13_hv_nmos w=16u l=2u ; 19.2 uA, keeps the base-line pole clear of the loop's crossover

* LEAD COMPENSATION AT NODE A
XCA NODEA COMP cap_cmim w=56u l=56u ; about 4.7 pF, sets the loop's integrator
XRA COMP VSS VSS rppd w=1u l=15u ; about 4.1 kohm, zero below the crossover

* POWER-DOWN CLAMPS
XMPB BASE ENB VSS VSS sg13_hv_nmos w=2u l=0.5u ; array off in power-down
XMPA NODEA ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ; node A starts from zero
XMPI IBIAS ENB VSS VSS sg13_hv_nmos w=1u l=0.5u

.ends npn_mirror
