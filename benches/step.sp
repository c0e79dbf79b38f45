zarva-ladder step: code step from 127 to 128 through the sequencer
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.include include/code_sources.spi

* CODE 127, THEN 128 AT 7.05 US, LOADED ON THE EDGE AT 7.135 US
* EN rises only after VDD has been valid for 32 clocks (about 4.5 us), so the
* step waits for the wake-up to settle. before_drift_na shows that it has.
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
save i(VLOAD)
tran 5n 7.4u 0 20n uic
let iout = i(VLOAD)
let final = iout[length(iout) - 1]
meas tran early find i(VLOAD) at=6.5u
meas tran before find i(VLOAD) at=7.1u
let error = abs(iout - final)
meas tran last_out when error=50n cross=LAST
let settle_ns = (last_out - 7.135u) * 1e9
let step_na = (final - before) * 1e9
let before_drift_na = (before - early) * 1e9
print settle_ns step_na before_drift_na
.endc
