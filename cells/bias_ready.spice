.subckt bias_ready VDD VSS VDDL PBIAS IREF SENSE EN BIAS_OK

* REFERENCE PRESENT
* A start-bias copy, which needs no VREF, against a copy of the reference: R is low
* once the reference exceeds about 55 % of its value (40 to 65 % over the corners).
XPR r PBIAS VDD VDD sg13_hv_pmos w=1.5u l=1u ; 0.9 uA at tt, 0.6 to 1.2 uA over the corners
XNR r IREF VSS VSS sg13_hv_nmos w=1.33u l=2u ; a third of the helper bias, 1.6 uA at tt

* LOOP REGULATING
* SENSE is a copy of the op-amp's output NMOS, off while the output sits at its
* upper rail. O is low while that copy exceeds a start-bias current.
XPO SENSE PBIAS VDD VDD sg13_hv_pmos w=0.5u l=1u ; 0.3 uA at tt, under a third of SENSE in RUN

* POWER-DOWN
XPRE r EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XPOE SENSE EN VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* READY, STRETCHED
* Either node high discharges H at once; H recharges from a start-bias copy in
* about 0.15 us, so a short loss of the bias still reaches the logic as a low of
* at least a clock period.
XPN1 m r VDD VDD sg13_hv_pmos w=1u l=0.5u
XPN2 raw SENSE m VDD sg13_hv_pmos w=1u l=0.5u
XNN1 raw r VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNN2 raw SENSE VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XNF1 rawb raw VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPF1 rawb raw VDD VDD sg13_hv_pmos w=1u l=0.5u
XNH h rawb VSS VSS sg13_hv_nmos w=1u l=0.5u
XPH h PBIAS VDD VDD sg13_hv_pmos w=0.5u l=1u ; 0.3 uA at tt
XCH h VSS cap_cmim w=4u l=4u ; about 27 fF
XNH1 hb h VSS VSS sg13_hv_nmos w=0.5u l=1u
XPH1 hb h VDD VDD sg13_hv_pmos w=1.5u l=1u
XNH2 okv hb VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XPH2 okv hb VDD VDD sg13_hv_pmos w=0.5u l=0.5u

* TO THE LOGIC RAIL
XNL y okv VSS VSS sg13_hv_nmos w=1u l=0.45u
XPL y okv VDDL VDDL sg13_hv_pmos w=2u l=0.45u
XINV BIAS_OK y VDDL VSS sg13g2_inv_1

* WIRING
XCW1 r VSS cparasitic c=10f
XCW2 SENSE VSS cparasitic c=10f
XCW3 y VSS cparasitic c=20f

.ends bias_ready
