zarva-ladder wake_cases: PD released with RST_N, RST_N pulsed in RUN and a VREF dip in RUN, at code 200
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/step_estimate.spi
.include include/clock.spi
.param clock_start = 8.76u
.include include/code_sources.spi

* SUPPLIES
* VDD and the logic rail are up within 100 ns. VREF steps to 0 for 0.2 us at
* 13.0 us, with 10 ns edges, while the macro is in RUN.
VDD vdd 0 PWL(0 0 100n {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 PWL(0 0 100n {vref} 13.0u {vref} 13.01u 0 13.2u 0 13.21u {vref})

* CODE 200
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 {vddl}
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}

* POWER-DOWN AND RESET
* Both asserted from the start and released together 2 ns after a rising edge,
* once VDD has been valid for the supply filter's delay; RST_N is then pulled low
* for one period at 11.0125 us.
VPD pd_source 0 PWL(0 {vddl} 9.012u {vddl} 9.013u 0)
RPD pd_source pd 1k
VRST rst_source 0 PWL(0 0 9.012u 0 9.013u {vddl} 11.012u {vddl} 11.013u 0 11.137u 0 11.138u {vddl})
RRST rst_source rst_n 1k

.control
save i(VLOAD) i(VRSS) v(ready_q)
tran 5n 15.4u 0 20n uic
let iout = i(VLOAD)
let iref = i(VRSS)

* The output is judged in the corner's own LSB, the reference current over 32,
* taken at the end of the first wake-up.
meas tran iref_settled find i(VRSS) at=10.95u
let lsb = iref_settled / 32
let lsb_na = lsb * 1e9

* PD RELEASED WITH RST_N
meas tran final_release find i(VLOAD) at=10.95u
let error_release = abs(iout - final_release) / lsb
meas tran last_release when error_release=1 cross=LAST from=9.0125u to=11.0u
let pd_reset_settle_us = (last_release - 9.0125u) * 1e6

* ONE PERIOD OF RST_N IN RUN, TIMED FROM ITS RELEASE
meas tran final_reset find i(VLOAD) at=12.95u
let error_reset = abs(iout - final_reset) / lsb
meas tran last_reset when error_reset=1 cross=LAST from=11.0125u to=12.97u
let reset_settle_us = (last_reset - 11.1375u) * 1e6

* VREF DIP IN RUN, TIMED FROM VREF'S RETURN
meas tran before_dip find i(VLOAD) at=12.97u
let error_dip = abs(iout - before_dip) / lsb
meas tran last_dip when error_dip=1 cross=LAST from=13.0u to=15.4u
let vref_dip_settle_us = (last_dip - 13.21u) * 1e6
meas tran ready_dip_min min v(ready_q) from=13.0u to=14.5u
let ready_dropped = 0
if ready_dip_min < 0.5
  let ready_dropped = 1
end

print pd_reset_settle_us reset_settle_us vref_dip_settle_us ready_dropped lsb_na
.endc
