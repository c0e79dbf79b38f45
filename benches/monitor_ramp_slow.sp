zarva-ladder monitor_ramp_slow: VDD at READY on a 1 ms ramp with VREF alongside, the supply monitor, its filter and the sequencer alone
.param ramp = 1m
.include include/monitor_ramp.spi

.control
save v(vdd) v(ready_q) v(vdd_ok)

* The run stops once READY is high.
stop when v(ready_q) > 0.9
tran 20n 1.015m 0 100n
let ready_at = -1
meas tran ready_at when v(ready_q)=0.5 rise=1
if ready_at > 0
  meas tran vdd_at_ready_v find v(vdd) at=ready_at
  print vdd_at_ready_v
else
  echo "READY did not rise"
end
.endc
