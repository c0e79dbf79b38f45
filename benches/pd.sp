zarva-ladder pd: supply currents with power-down held
.include include/supplies_ramp.spi
.include include/macro.spi

* CONTROLS
* In power-down the sequencer holds EN, PRE and every steering control low
* whatever the code, so the bench holds them low directly.
.include include/controls_idle.spi

.control
save i(VDD) i(VDDL) v(xdut.xcore.c_ref) v(xdut.xcore.c_s0) v(xdut.xcore.c_b0)
tran 10n 12u 0 500n uic
meas tran ivdd avg i(VDD) from=9u to=12u
meas tran ivddl avg i(VDDL) from=9u to=12u
let ivdd_na = -ivdd * 1e9
let ivddl_na = -ivddl * 1e9
let c_ref_max = vecmax(v(xdut.xcore.c_ref))
let c_s0_max = vecmax(v(xdut.xcore.c_s0))
let c_b0_max = vecmax(v(xdut.xcore.c_b0))
let c_pair = (c_ref_max + c_s0_max + abs(c_ref_max - c_s0_max)) / 2
let collector_max_v = (c_pair + c_b0_max + abs(c_pair - c_b0_max)) / 2
print ivdd_na ivddl_na collector_max_v
.endc
