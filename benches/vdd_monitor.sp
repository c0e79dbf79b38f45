zarva-ladder vdd_monitor: trip points on a slow VDD ramp up and down
VDD vdd 0 PWL(0 0 20u {vdd} 40u {vdd} 60u 0)
VDDL vddl 0 {vddl}
VREFS vref_source 0 {vref}
RREF vref_source vref 1k
XDUT vdd 0 vddl vref ok vdd_monitor
XCL ok 0 cparasitic c=10f

.control
save v(vdd) v(ok) i(VDD) i(VDDL)
tran 20n 60u 0 100n
meas tran t_up when v(ok)=0.6 rise=1
meas tran t_down when v(ok)=0.6 fall=1
meas tran vdd_up find v(vdd) at=t_up
meas tran vdd_down find v(vdd) at=t_down
meas tran ivdd_valid avg i(VDD) from=30u to=40u
meas tran ivddl_valid avg i(VDDL) from=30u to=40u
let ivdd_na = -ivdd_valid * 1e9
let ivddl_na = -ivddl_valid * 1e9
print vdd_up vdd_down ivdd_na ivddl_na
.endc
