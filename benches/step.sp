zarva-ladder step: code step from 127 to 128 through the sequencer
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.include include/code_sources.spi

* CODE 127, THEN 128 AT 7.05 US, LOADED ON THE EDGE AT 7.135 US
* EN rises about 4.5 us after the ramp, once VDD has been valid for 32 clocks, so
* the step waits until the wake-up has settled.
VC0 code0_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC1 code1_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC2 code2_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC3 code3_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC4 code4_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC5 code5_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC6 code6_source 0 PWL(0 {vddl} 7.05u {vddl} 7.051u 0)
VC7 code7_source 0 PWL(0 0 7.05u 0 7.051u {vddl})

* POWER-DOWN RELEASED EARLY
VPD pd_source 0 PWL(0 {vddl} 0.1u {vddl} 0.101u 0)
RPD pd_source pd 1k

.control
set num_threads=1
save i(VLOAD) v(en_l) v(ready)
tran 5n 8u 0 20n uic
let iout = i(VLOAD)
let final = iout[length(iout) - 1]
meas tran en_rise when v(en_l)=0.6 rise=1
meas tran before find i(VLOAD) at=7.1u
meas tran drift_6u find i(VLOAD) at=6.5u
meas tran at_7p45 find i(VLOAD) at=7.45u
meas tran at_7p6 find i(VLOAD) at=7.6u
let error = abs(iout - final)
meas tran last_out when error=50n cross=LAST
let settle_ns = (last_out - 7.135u) * 1e9
let step_na = (final - before) * 1e9
let en_rise_us = en_rise * 1e6
let pre_drift_na = (before - drift_6u) * 1e9
let tail_7p45_na = (at_7p45 - final) * 1e9
let tail_7p6_na = (at_7p6 - final) * 1e9
print settle_ns step_na en_rise_us pre_drift_na tail_7p45_na tail_7p6_na
.endc
