* REFERENCE INPUT AND RESISTOR RETURN
RREF vref_source vref 1k
VRSS vssr 0 0

* MACRO
XDUT vdd 0 vddl vssr vref iout en_q pre_q boost_q s0_q s1_q s2_q s3_q s4_q s5_q s6_q b0_q b1_q b2_q b3_q b4_q
+ vdd_ok bias_ok zarva_ladder_core
.include ../../cells/zarva_ladder_core.spice
.include ../../cells/steer.spice

* LOAD
XLOAD load load vdd vdd sg13_hv_pmos w=10u l=2u
VLOAD load iout 0
XCL iout 0 cparasitic c=200f
