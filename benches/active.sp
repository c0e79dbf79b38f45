zarva-ladder active: the macro's current from both rails at full scale in RUN, one operating point
.include include/supplies.spi
.include include/macro.spi

* CODE 255
* EN high, PRE and BOOST low and every steering control high, as the sequencer
* holds them in RUN at full scale.
VHIGH high_source 0 {vddl}
VLOW low_source 0 0
REN high_source en_q 1k
RPRE low_source pre_q 1k
RBOOST low_source boost_q 1k
RS0 high_source s0_q 1k
RS1 high_source s1_q 1k
RS2 high_source s2_q 1k
RS3 high_source s3_q 1k
RS4 high_source s4_q 1k
RS5 high_source s5_q 1k
RS6 high_source s6_q 1k
RB0 high_source b0_q 1k
RB1 high_source b1_q 1k
RB2 high_source b2_q 1k
RB3 high_source b3_q 1k
RB4 high_source b4_q 1k

.control
op
let ivdd_ua = -i(VDD) * 1e6
let ivddl_ua = -i(VDDL) * 1e6
let supply_ua = ivdd_ua + ivddl_ua
let iout_ua = i(VLOAD) * 1e6
print ivdd_ua ivddl_ua supply_ua iout_ua
.endc
