zarva-ladder supply_ramp: VDD ramped with the logic rail, clock and reset valid and PD low
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.include include/code_sources.spi

* SUPPLIES
* VDD and the reference ramp over 10 us; the logic rail is up within 100 ns.
VDD vdd 0 PWL(0 0 10u {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 PWL(0 0 10u {vref})

* CODE 200, POWER-DOWN LOW THROUGHOUT
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 {vddl}
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}
VPD pd_source 0 0
RPD pd_source pd 1k

.control
save v(ready_q) i(VLOAD)
tran 10n 16u 0 50n uic
meas tran ready_rise when v(ready_q)=0.5 rise=1
let ready_after_ramp_us = (ready_rise - 10u) * 1e6
let iout = i(VLOAD)
let final = iout[length(iout) - 1]
let error = abs(iout - final)
meas tran last_out when error=100n cross=LAST
let iout_settle_us = (last_out - 10u) * 1e6
let iout_final_ua = final * 1e6
print ready_after_ramp_us iout_settle_us iout_final_ua
.endc
