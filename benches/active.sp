zarva-ladder active: analog-rail current at full scale through the sequencer
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.include include/code_sources.spi

* CODE 255
VC0 code0_source 0 {vddl}
VC1 code1_source 0 {vddl}
VC2 code2_source 0 {vddl}
VC3 code3_source 0 {vddl}
VC4 code4_source 0 {vddl}
VC5 code5_source 0 {vddl}
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}

* POWER-DOWN RELEASED EARLY
VPD pd_source 0 PWL(0 {vddl} 0.1u {vddl} 0.101u 0)
RPD pd_source pd 1k

.control
tran 5n 8.5u 0 50n uic
meas tran ivdd avg i(VDD) from=7.5u to=8.5u
meas tran ivddl avg i(VDDL) from=7.5u to=8.5u
meas tran iout avg i(VLOAD) from=7.5u to=8.5u
let ivdd_ua = -ivdd * 1e6
let ivddl_ua = -ivddl * 1e6
let iout_ua = iout * 1e6
print ivdd_ua ivddl_ua iout_ua
.endc
