zarva-ladder wake: power-down release at code 200 with the sequencer acting
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/step_estimate.spi
.include include/clock.spi
.param clock_start = 8.76u
.include include/reset_released.spi
.include include/code_sources.spi

* CODE 200
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 {vddl}
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}

* RELEASE 2 NS AFTER A RISING EDGE, THE SLOWEST PHASE FOR THE SYNCHRONISER
* The supply filter has been done for about 2 us by then.
VPD pd_source 0 PWL(0 {vddl} 9.012u {vddl} 9.013u 0)
RPD pd_source pd 1k

.control
save i(VLOAD) i(VRSS) v(en_q) v(pre_q) v(boost_q) v(s0_q) v(xdut.xcore.vcas) v(xdut.nodea) v(xdut.base) v(xdut.xcore.xbc.gate)
+ v(xdut.xcore.c_ref) v(xdut.xcore.c_s0) v(xdut.xcore.c_b0)
tran 5n 12u 0 20n uic
let release = 9.0125u
let last = length(i(VLOAD)) - 1

* FINAL VALUES
let iout = i(VLOAD)
wrdata wake_curve.txt i(VLOAD) i(VRSS)
let iref = i(VRSS)
let nodea = v(xdut.nodea)
let base = v(xdut.base)
let gate = v(xdut.xcore.xbc.gate)
let iout_final = iout[last]
let iref_final = iref[last]
let nodea_final_v = nodea[last]
let base_final_v = base[last]
let iout_final_ua = iout_final * 1e6
let iref_final_ua = iref_final * 1e6

* ERRORS AGAINST FINAL
* The output is judged in the corner's own LSB, the reference current over 32.
let lsb = iref_final / 32
let lsb_na = lsb * 1e9
let iout_error_lsb = abs(iout - iout_final) / lsb
let iref_error = abs(iref / iref_final - 1)
let nodea_error = abs(nodea - nodea_final_v)
let base_error = abs(base - base_final_v)

* EVENTS
* A measure that finds no event keeps its previous value, so each starts from -1
* and a phase that was not found is left unprinted.
let en_edge = -1
let pre_end = -1
let boost_end = -1
let load_edge = -1
let iref_1pct = -1
let iref_03pct = -1
let nodea_10mv = -1
let base_1mv = -1
let base_01mv = -1
let out_1lsb = -1
meas tran en_edge when v(en_q)=0.6 rise=1
meas tran pre_end when v(pre_q)=0.6 fall=1
meas tran boost_end when v(boost_q)=0.6 fall=1
meas tran load_edge when v(s0_q)=0.6 rise=1
meas tran out_1lsb when iout_error_lsb=1 cross=LAST

* BIAS MILESTONES
* Taken before the code load, which kicks node A and BASE. A milestone that the load
* comes before is left unprinted and not measured. The base line is timed within the
* plan's 1 mV and within 0.1 mV, a 0.5 % current error at -40 C.
if load_edge > 0
  meas tran iref_error_load find iref_error at=load_edge
  meas tran nodea_error_load find nodea_error at=load_edge
  meas tran base_error_load find base_error at=load_edge
  if iref_error_load < 0.01
    meas tran iref_1pct when iref_error=0.01 cross=LAST to=load_edge
  end
  if iref_error_load < 0.003
    meas tran iref_03pct when iref_error=0.003 cross=LAST to=load_edge
  end
  if nodea_error_load < 10m
    meas tran nodea_10mv when nodea_error=10m cross=LAST to=load_edge
  end
  if base_error_load < 1m
    meas tran base_1mv when base_error=1m cross=LAST to=load_edge
  end
  if base_error_load < 0.1m
    meas tran base_01mv when base_error=0.1m cross=LAST to=load_edge
  end
end

* PHASE TIMES FROM RELEASE
if en_edge > 0
  let en_us = (en_edge - release) * 1e6
  print en_us
end
if iref_1pct > 0
  let iref_1pct_us = (iref_1pct - release) * 1e6
  print iref_1pct_us
end
if iref_03pct > 0
  let iref_03pct_us = (iref_03pct - release) * 1e6
  print iref_03pct_us
end
if nodea_10mv > 0
  let nodea_10mv_us = (nodea_10mv - release) * 1e6
  print nodea_10mv_us
end
if base_1mv > 0
  let base_1mv_us = (base_1mv - release) * 1e6
  print base_1mv_us
end
if base_01mv > 0
  let base_01mv_us = (base_01mv - release) * 1e6
  print base_01mv_us
end
if load_edge > 0
  let load_us = (load_edge - release) * 1e6
  print load_us
end
if out_1lsb > 0
  let settle_us = (out_1lsb - release) * 1e6
  print settle_us
end

* NODE A, BASE AND CANCELLATION GATE AGAINST FINAL
if pre_end > 0
  meas tran nodea_at_pre find v(xdut.nodea) at=pre_end
  meas tran base_at_pre find v(xdut.base) at=pre_end
  let pre_end_us = (pre_end - release) * 1e6
  let nodea_pre_end_mv = (nodea_at_pre - nodea_final_v) * 1000
  let base_pre_end_mv = (base_at_pre - base_final_v) * 1000
  print pre_end_us nodea_pre_end_mv base_pre_end_mv
end
if load_edge > 0
  meas tran nodea_at_load find v(xdut.nodea) at=load_edge
  meas tran base_at_load find v(xdut.base) at=load_edge
  meas tran gate_at_load find v(xdut.xcore.xbc.gate) at=load_edge
  let nodea_load_mv = (nodea_at_load - nodea_final_v) * 1000
  let base_load_mv = (base_at_load - base_final_v) * 1000
  let cancel_gate_load_mv = (gate_at_load - gate[last]) * 1000
  print nodea_load_mv base_load_mv cancel_gate_load_mv
end

* VCAS AT THE END OF BOOST AND AT THE CODE LOAD
let vcas = v(xdut.xcore.vcas)
let vcas_final = vcas[last]
if boost_end > 0
  meas tran vcas_at_boost find v(xdut.xcore.vcas) at=boost_end
  let boost_end_us = (boost_end - release) * 1e6
  let vcas_boost_end_mv = (vcas_at_boost - vcas_final) * 1000
  print boost_end_us vcas_boost_end_mv
end
if load_edge > 0
  meas tran vcas_at_load find v(xdut.xcore.vcas) at=load_edge
  let vcas_load_mv = (vcas_at_load - vcas_final) * 1000
  print vcas_load_mv
end

* FINAL OPERATING POINT
let c_ref_max = vecmax(v(xdut.xcore.c_ref))
let c_s0_max = vecmax(v(xdut.xcore.c_s0))
let c_b0_max = vecmax(v(xdut.xcore.c_b0))
let c_pair = (c_ref_max + c_s0_max + abs(c_ref_max - c_s0_max)) / 2
let collector_max_v = (c_pair + c_b0_max + abs(c_pair - c_b0_max)) / 2
let vcas_final_v = vcas_final
print iout_final_ua iref_final_ua lsb_na nodea_final_v base_final_v vcas_final_v collector_max_v
.endc
