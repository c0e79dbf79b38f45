* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VREF vref_source 0 {vref}
RREF vref_source vref 1k
VRSS vssr 0 0
.include ../../cells/zarva_ladder_core.spice
.include ../../cells/steer.spice

* LOAD
XLOAD load load vdd vdd sg13_hv_pmos w=10u l=2u
VLOAD load iout 0
XCL iout 0 cparasitic c=200f
