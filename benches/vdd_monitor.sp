zarva-ladder vdd_monitor: trip points on a slow VDD ramp up and down, enabled, with VREF steady

* SUPPLIES
* VDD ramps over 1 ms each way, slow enough that the comparator's own lag (about
* 1.4 us) moves the trip points by under 5 mV.
VDD vdd 0 PWL(0 0 1m {vdd} 1.05m {vdd} 2.05m 0)
VDDL vddl 0 {vddl}
VREFS vref_source 0 {vref}
RREF vref_source vref 1k

* ENABLE AT VDD LEVEL, AS THE ENABLE SHIFTER DRIVES IT
BEN en 0 V = v(vdd)
XDUT vdd 0 vddl vref en ok vdd_monitor
XCL ok 0 cparasitic c=10f

.control
save v(vdd) v(ok) i(VDD) i(VDDL) v(xdut.acc_ok)
tran 100n 2.05m 0 200n
meas tran t_up when v(ok)=0.6 rise=1
meas tran t_down when v(ok)=0.6 fall=1
meas tran t_trip_up when v(xdut.acc_ok)=1 rise=1
meas tran t_trip_down when v(xdut.acc_ok)=1 fall=1
meas tran vdd_trip_up find v(vdd) at=t_trip_up
meas tran vdd_trip_down find v(vdd) at=t_trip_down
meas tran vdd_up find v(vdd) at=t_up
meas tran vdd_down find v(vdd) at=t_down
meas tran ivdd_valid avg i(VDD) from=1.02m to=1.05m
meas tran ivddl_valid avg i(VDDL) from=1.02m to=1.05m
let ivdd_ua = -ivdd_valid * 1e6
let ivddl_na = -ivddl_valid * 1e9
let filter_us = (t_up - t_trip_up) * 1e6
print vdd_up vdd_down vdd_trip_up vdd_trip_down filter_us ivdd_ua ivddl_na
.endc
