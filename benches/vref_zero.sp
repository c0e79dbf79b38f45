zarva-ladder vref_zero: READY with VREF held at 0, PD released once VDD is valid
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.param clock_start = 8.76u
.include include/reset_released.spi
.include include/code_sources.spi

* SUPPLIES, VREF HELD AT 0
VDD vdd 0 PWL(0 0 100n {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 0

* CODE 200
* PD is released 9 us after the supplies, as in the wake bench, so that the supply
* filter is done and only the missing reference can hold READY low. The run
* covers three WAKE periods of eight clocks after the release.
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 {vddl}
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}
VPD pd_source 0 PWL(0 {vddl} 9.012u {vddl} 9.013u 0)
RPD pd_source pd 1k

.control
save v(ready_q) v(vdd_ok) v(bias_ok) i(VLOAD)
tran 10n 12.5u 0 50n uic
meas tran ready_max_v max v(ready_q)
meas tran vdd_ok_end_v find v(vdd_ok) at=12.5u
meas tran bias_ok_max_v max v(bias_ok) from=9u
meas tran iout_max_na max i(VLOAD) from=9u
let iout_max_na = iout_max_na * 1e9
print ready_max_v vdd_ok_end_v bias_ok_max_v iout_max_na
.endc
