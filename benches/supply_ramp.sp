zarva-ladder supply_ramp: VDD ramped with the logic rail, clock and reset valid and PD low
.include include/macro.spi
.include include/ctrl_cosim.spi
* STEP ESTIMATE
* ngspice's truncation tolerance of 1 with the sequencer co-simulated, as the
* start-up and rail-order benches set it: with 7 (xtrtol=7, as the wake benches
* keep it) the step collapsed on the beta helper ("timestep too small") at about
* 0.85 V of the ramp at slow in a clean-clone CI run.
.include include/clock.spi
.param clock_start = 10n
.include include/reset_released.spi
.include include/code_sources.spi

* SUPPLIES
* VDD and the reference ramp together over the ramp time, 10 us unless a run sets
* it (make ramp-100us); the logic rail is up within 100 ns. The run lasts 9 us past
* the ramp, the slowest filter delay and a wake-up, or stops once READY is high.
.param ramp = 10u
.param stop_time = {ramp + 9u}
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 PWL(0 0 {ramp} {vref})
VTIME ramp_time 0 {ramp}
VSTOP stop 0 {stop_time}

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
save v(ready_q) v(vdd)
let ramp_end = @VTIME[dc]
let stop_at = @VSTOP[dc]

* The run stops once READY is high.
stop when v(ready_q) > 0.9
tran 10n $&stop_at 0 50n uic
meas tran ready_rise when v(ready_q)=0.5 rise=1
meas tran vdd_at_ready_v find v(vdd) at=ready_rise
let ready_after_ramp_us = (ready_rise - ramp_end) * 1e6
print ready_after_ramp_us vdd_at_ready_v
.endc
