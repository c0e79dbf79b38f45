zarva-ladder pd_rails: each rail ramped while the other stays at 0, steering latches forced both ways
.include include/macro.spi

* SUPPLIES
* rail_order 1 ramps VDD with the logic rail at 0; rail_order 2 ramps the logic
* rail with VDD at 0. The reference input follows VDD.
.param rail_order = 1
.param vdd_on = {rail_order == 1 ? 1 : 0}
VDD vdd 0 PWL(0 0 1u {vdd * vdd_on})
VDDL vddl 0 PWL(0 0 1u {vddl * (1 - vdd_on)})
VREF vref_source 0 PWL(0 0 1u {vref * vdd_on})

* LOGIC INPUTS
* The sequencer is unpowered or holds power-down: EN and PRE low, code 255 on
* the code lines while the logic rail is up.
VCODE code_d 0 PWL(0 0 1u {vddl * (1 - vdd_on)})
VLOW low_d 0 0
REN low_d en_q 1k
RPRE low_d pre_q 1k
RBOOST low_d boost_q 1k
RS0 code_d s0_q 1k
RS1 code_d s1_q 1k
RS2 code_d s2_q 1k
RS3 code_d s3_q 1k
RS4 code_d s4_q 1k
RS5 code_d s5_q 1k
RS6 code_d s6_q 1k
RB0 code_d b0_q 1k
RB1 code_d b1_q 1k
RB2 code_d b2_q 1k
RB3 code_d b3_q 1k
RB4 code_d b4_q 1k

* LATCHES FORCED
* latch_state 1 starts every steering latch with OUT high, 0 with OUT low: the
* node that is to end high starts 0.2 V above the other, which decides the
* latch as VDD ramps, as a mismatch would.
.param latch_state = 1
.ic v(xdut.xcore.xst0.xls.a) = {latch_state == 1 ? 0 : 0.2} v(xdut.xcore.xst0.xls.b) = {latch_state == 1 ? 0.2 : 0}
.ic v(xdut.xcore.xst3.xls.a) = {latch_state == 1 ? 0 : 0.2} v(xdut.xcore.xst3.xls.b) = {latch_state == 1 ? 0.2 : 0}
.ic v(xdut.xcore.xst6.xls.a) = {latch_state == 1 ? 0 : 0.2} v(xdut.xcore.xst6.xls.b) = {latch_state == 1 ? 0.2 : 0}
.ic v(xdut.xcore.xsb0.xls.a) = {latch_state == 1 ? 0 : 0.2} v(xdut.xcore.xsb0.xls.b) = {latch_state == 1 ? 0.2 : 0}
.ic v(xdut.xcore.xsb4.xls.a) = {latch_state == 1 ? 0 : 0.2} v(xdut.xcore.xsb4.xls.b) = {latch_state == 1 ? 0.2 : 0}

* SOLVER AID
* The step estimate taken at one seventh of ngspice's default truncation
* tolerance. With the default, the step collapsed on the beta helper ('timestep
* too small') at about 0.9 V of the VDD ramp at slow, with the logic rail at 0
* and nothing yet conducting. A 10 ns step bound failed there too; a 100 Gohm
* shunt from every node failed, and its own current moved the VDD figure from
* 6 to 35 nA.
.option trtol=1

.control
save i(VDD) i(VDDL) i(VLOAD)
let worst = vector(4)
let worst_iout = vector(4)
let run = 0
foreach order 1 2
  foreach state 1 0
    alterparam rail_order = $order
    alterparam latch_state = $state
    reset

    * With VDD up, the last microsecond follows the supply filter's delay (up to
    * 7 us after VDD is present at slow), whose RC draws current while it charges.
    let stop_time = 4e-6
    if $order = 1
      let stop_time = 11e-6
    end
    let from_time = stop_time - 1e-6
    tran 10n $&stop_time 0 50n uic
    meas tran ivdd avg i(VDD) from=$&from_time to=$&stop_time
    meas tran iout_mean avg i(VLOAD) from=$&from_time to=$&stop_time
    let worst[run] = abs(ivdd)
    let worst_iout[run] = abs(iout_mean)
    let run = run + 1
  end
end
let ivdd_max_ua = vecmax(worst) * 1e6
let iout_max_na = vecmax(worst_iout) * 1e9
print ivdd_max_ua iout_max_na
print worst worst_iout
.endc
