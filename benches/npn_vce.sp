zarva-ladder npn_vce: collector-emitter voltage of every conducting npn13G2 through two wake-ups and a power-down
.include include/macro.spi

* SUPPLIES
* VDD, the logic rail and the reference ramp from zero together over 2 us.
VDD vdd 0 PWL(0 0 2u {vdd})
VDDL vddl 0 PWL(0 0 2u {vddl})
VREF vref_source 0 PWL(0 0 2u {vref})

* CONTROLS
* As the sequencer drives them, with 0.3 ns edges: EN at 2.2 us with PRE for two
* clock periods and BOOST for five, code 200 loaded eight periods later, then
* power-down at 4.0 us (every control low at once) and a second wake-up at 6.0 us.
VEN en_source 0 PWL(0 0 2.2u 0 2.2003u {vddl} 4.0u {vddl} 4.0003u 0 6.0u 0 6.0003u {vddl})
REN en_source en_q 500
VPRE pre_source 0 PWL(0 0 2.2u 0 2.2003u {vddl} 2.45u {vddl} 2.4503u 0
+ 6.0u 0 6.0003u {vddl} 6.25u {vddl} 6.2503u 0)
RPRE pre_source pre_q 500
VBOOST boost_source 0 PWL(0 0 2.2u 0 2.2003u {vddl} 2.825u {vddl} 2.8253u 0
+ 6.0u 0 6.0003u {vddl} 6.625u {vddl} 6.6253u 0)
RBOOST boost_source boost_q 500
VCODE code_source 0 PWL(0 0 3.2u 0 3.2003u {vddl} 4.0u {vddl} 4.0003u 0 7.0u 0 7.0003u {vddl})
VLOW low_source 0 0

* CODE 200: S0 TO S5 AND B3
RS0 code_source s0_q 500
RS1 code_source s1_q 500
RS2 code_source s2_q 500
RS3 code_source s3_q 500
RS4 code_source s4_q 500
RS5 code_source s5_q 500
RS6 low_source s6_q 500
RB0 low_source b0_q 500
RB1 low_source b1_q 500
RB2 low_source b2_q 500
RB3 code_source b3_q 500
RB4 low_source b4_q 500

.control
save v(vdd) v(vddl) v(xdut.nodea) v(xdut.base)
+ v(xdut.xcore.c_ref) v(xdut.xcore.c_s0) v(xdut.xcore.c_s1) v(xdut.xcore.c_s2) v(xdut.xcore.c_s3)
+ v(xdut.xcore.c_s4) v(xdut.xcore.c_s5) v(xdut.xcore.c_s6) v(xdut.xcore.c_b0) v(xdut.xcore.c_b1)
+ v(xdut.xcore.c_b2) v(xdut.xcore.c_b3) v(xdut.xcore.c_b4)
+ v(xdut.xcore.xbc.rcol) v(xdut.xcore.xbc.rbase) v(xdut.xcore.xbc.remit)
+ v(xdut.xcore.xpre.helper) v(xdut.xcore.xpre.unit)
+ v(xdut.xcore.xmon.k1) v(xdut.xcore.xmon.k2) v(xdut.xcore.xmon.xd) v(xdut.xcore.xmon.e)
+ v(xdut.xcore.xmon.e2)
tran 2n 7.4u 0 10n uic

* VCE WHILE CONDUCTING
* A device counts as conducting while its VBE is above 0.5 V; elsewhere its VCE is
* replaced by -10 V, so a group that never conducts prints -10.
let off_v = -10
let vbe = v(xdut.base)
let on = vbe gt 0.5
let array_vce_v = off_v
foreach group c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4
  let vce = v(xdut.xcore.$group)
  let vce_on = vecmax(on * vce + (1 - on) * off_v)
  if vce_on > array_vce_v
    let array_vce_v = vce_on
  end
end

let vbe = v(xdut.nodea) - v(xdut.base)
let on = vbe gt 0.5
let helper_vce_v = vecmax(on * (v(vddl) - v(xdut.base)) + (1 - on) * off_v)

let vbe = v(xdut.xcore.xbc.rbase) - v(xdut.xcore.xbc.remit)
let on = vbe gt 0.5
let replica_vce_v = vecmax(on * (v(xdut.xcore.xbc.rcol) - v(xdut.xcore.xbc.remit)) + (1 - on) * off_v)

* The precharge replicas are diode-connected, so their VCE is their VBE.
let vbe = v(xdut.xcore.xpre.helper) - v(xdut.xcore.xpre.unit)
let on = vbe gt 0.5
let precharge_helper_vce_v = vecmax(on * vbe + (1 - on) * off_v)
let vbe = v(xdut.xcore.xpre.unit)
let on = vbe gt 0.5
let precharge_unit_vce_v = vecmax(on * vbe + (1 - on) * off_v)

let vbe = v(xdut.xcore.xmon.xd) - v(xdut.xcore.xmon.e)
let on = vbe gt 0.5
let monitor_q1_vce_v = vecmax(on * (v(xdut.xcore.xmon.k1) - v(xdut.xcore.xmon.e)) + (1 - on) * off_v)
let vbe = v(xdut.xcore.xmon.xd) - v(xdut.xcore.xmon.e2)
let on = vbe gt 0.5
let monitor_q2_vce_v = vecmax(on * (v(xdut.xcore.xmon.k2) - v(xdut.xcore.xmon.e2)) + (1 - on) * off_v)

* WORST DEVICE
let vce_max_v = array_vce_v
foreach part helper_vce_v replica_vce_v precharge_helper_vce_v precharge_unit_vce_v monitor_q1_vce_v monitor_q2_vce_v
  if $part > vce_max_v
    let vce_max_v = $part
  end
end
print array_vce_v helper_vce_v replica_vce_v precharge_helper_vce_v precharge_unit_vce_v
print monitor_q1_vce_v monitor_q2_vce_v vce_max_v

* VCB IN RUN
* At the last point, code 200 after the second wake-up, where every device carries
* its working current. The precharge replicas are diode-connected.
let last = length(v(vdd)) - 1
let vcb = v(xdut.xcore.c_ref) - v(xdut.base)
let vcb_run_max_v = vcb[last]
foreach group c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4
  let vcb = v(xdut.xcore.$group) - v(xdut.base)
  if vcb[last] > vcb_run_max_v
    let vcb_run_max_v = vcb[last]
  end
end
let vcb = v(vddl) - v(xdut.nodea)
let helper_vcb_run_v = vcb[last]
let vcb = v(xdut.xcore.xbc.rcol) - v(xdut.xcore.xbc.rbase)
let replica_vcb_run_v = vcb[last]
let vcb = v(xdut.xcore.xmon.k1) - v(xdut.xcore.xmon.xd)
let monitor_q1_vcb_run_v = vcb[last]
let vcb = v(xdut.xcore.xmon.k2) - v(xdut.xcore.xmon.xd)
let monitor_q2_vcb_run_v = vcb[last]
foreach part helper_vcb_run_v replica_vcb_run_v monitor_q1_vcb_run_v monitor_q2_vcb_run_v
  if $part > vcb_run_max_v
    let vcb_run_max_v = $part
  end
end
print helper_vcb_run_v replica_vcb_run_v monitor_q1_vcb_run_v monitor_q2_vcb_run_v vcb_run_max_v
.endc
