zarva-ladder step: code step from 127 to 128, every control changed on one edge as the sequencer loads it
.include include/supplies.spi
.include include/macro.spi

* CONTROLS
* Code 127 from the settled start; at 100 ns S3 rises and B0 to B4 fall together,
* as they leave the sequencer's registers on one clock edge, with 1 ns edges
* through the bench's source impedance.
VHIGH high_source 0 {vddl}
VLOW low_source 0 0
VUP up_source 0 PWL(0 0 100n 0 101n {vddl})
VDOWN down_source 0 PWL(0 {vddl} 100n {vddl} 101n 0)
REN high_source en_q 1k
RPRE low_source pre_q 1k
RBOOST low_source boost_q 1k
RS0 high_source s0_q 1k
RS1 high_source s1_q 1k
RS2 high_source s2_q 1k
RS3 up_source s3_q 1k
RS4 low_source s4_q 1k
RS5 low_source s5_q 1k
RS6 low_source s6_q 1k
RB0 down_source b0_q 1k
RB1 down_source b1_q 1k
RB2 down_source b2_q 1k
RB3 down_source b3_q 1k
RB4 down_source b4_q 1k

.control
save i(VLOAD) i(VRSS)
tran 1n 500n 0 2n
wrdata step_curve.txt i(VLOAD) i(VRSS)
let iout = i(VLOAD)
let final = iout[length(iout) - 1]
meas tran before find i(VLOAD) at=99n
meas tran late find i(VLOAD) at=400n

* The output is judged in the corner's own LSB, the reference current over 32.
let iref = i(VRSS)
let lsb = iref[length(iref) - 1] / 32
let error_lsb = abs(iout - final) / lsb
meas tran last_out when error_lsb=0.5 cross=LAST
let settle_ns = (last_out - 100.5n) * 1e9
let step_na = (final - before) * 1e9
let final_drift_na = (final - late) * 1e9
let lsb_na = lsb * 1e9
print settle_ns step_na final_drift_na lsb_na
.endc
