zarva-ladder startup: reference current after EN is released on a settled supply, real load on node A
.include include/macro.spi

* SUPPLIES
* VDD and the reference ramp over 10 us with EN low.
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 PWL(0 0 10u {vref})

* CONTROLS
* EN is released at 11 us with PRE for its first two clock periods and BOOST for
* its first five, as the sequencer drives them, and every segment on the dump side
* (code 0). EN high through a VDD ramp is the supply_ramp bench's case.
VEN en_source 0 PWL(0 0 11u 0 11.001u {vddl})
REN en_source en_q 1k
VPRE pre_source 0 PWL(0 0 11u 0 11.001u {vddl} 11.25u {vddl} 11.251u 0)
RPRE pre_source pre_q 1k
VBOOST boost_source 0 PWL(0 0 11u 0 11.001u {vddl} 11.625u {vddl} 11.626u 0)
RBOOST boost_source boost_q 1k
VLOW low_source 0 0
RS0 low_source s0_q 1k
RS1 low_source s1_q 1k
RS2 low_source s2_q 1k
RS3 low_source s3_q 1k
RS4 low_source s4_q 1k
RS5 low_source s5_q 1k
RS6 low_source s6_q 1k
RB0 low_source b0_q 1k
RB1 low_source b1_q 1k
RB2 low_source b2_q 1k
RB3 low_source b3_q 1k
RB4 low_source b4_q 1k

* SOLVER AID
* The step estimate taken at one seventh of ngspice's default truncation
* tolerance. With the default, the step collapsed on the beta helper ('timestep
* too small') at about 0.6 V of the VDD ramp at tt and fast, while the enable
* shifter flipped and nothing yet conducted. A 10 ns step bound passed this
* bench too, but not pd_rails; this tolerance passed both at the three corners.
.option trtol=1

.control
save i(VRSS) v(en_q) v(xdut.gate)
tran 10n 14u 0 50n uic
meas tran en_edge when v(en_q)=0.6 rise=1
let iref = i(VRSS)
let final = iref[length(iref) - 1]
let error = abs(iref - final) / abs(final)
meas tran last_out when error=0.01 cross=LAST
let settle_us = (last_out - en_edge) * 1e6
let iref_ua = final * 1e6
meas tran opamp_out_max_v max v(xdut.gate)
print settle_us iref_ua opamp_out_max_v
.endc
