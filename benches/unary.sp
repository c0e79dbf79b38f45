zarva-ladder unary: unary segments one at a time against the reference current
.include include/open_top.spi

* CORE WITH AMMETERS AT NODE A
XDUT vdd 0 vddl vssr vref iout en_l 0 s0 s1 s2 s3 s4 s5 s6 b_on b_on b_on b_on b_on vdd_ok
+ nodea_vi nodea_mir nodea_cas base base gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4 zarva_ladder_core_open
VAVI nodea_vi nodea 0
VAMIR nodea nodea_mir 0
VACAS nodea nodea_cas 0

* CONTROLS
* Binary part held at 31; the segments then turn on one at a time from the
* settled start, and each segment is the step that it adds.
VEN en_d 0 {vddl}
REN en_d en_l 1k
VB b_d 0 {vddl}
RB b_d b_on 1k
VS0 s0_d 0 PWL(0 0 2u 0 2.001u {vddl})
VS1 s1_d 0 PWL(0 0 4u 0 4.001u {vddl})
VS2 s2_d 0 PWL(0 0 6u 0 6.001u {vddl})
VS3 s3_d 0 PWL(0 0 8u 0 8.001u {vddl})
VS4 s4_d 0 PWL(0 0 10u 0 10.001u {vddl})
VS5 s5_d 0 PWL(0 0 12u 0 12.001u {vddl})
VS6 s6_d 0 PWL(0 0 14u 0 14.001u {vddl})
RS0 s0_d s0 1k
RS1 s1_d s1 1k
RS2 s2_d s2 1k
RS3 s3_d s3 1k
RS4 s4_d s4 1k
RS5 s5_d s5 1k
RS6 s6_d s6 1k

.control
set num_threads=1
save i(VLOAD) i(VRSS) i(VAVI) i(VAMIR) v(nodea) v(vdd) v(vddl) v(xdut.xbc.rbase) v(xdut.xbc.remit)
tran 10n 16u 0 0.5u

* SETTLED POINTS OF THE WALK
let out = vector(8)
let nodea_settled = vector(8)
let index = 0
foreach time 1.99u 3.99u 5.99u 7.99u 9.99u 11.99u 13.99u 15.99u
  meas tran out_at find i(VLOAD) at=$time
  meas tran nodea_at find v(nodea) at=$time
  let out[index] = out_at
  let nodea_settled[index] = nodea_at
  let index = index + 1
end
meas tran reference find i(VRSS) at=15.99u
meas tran mirror find i(VAVI) at=15.99u
meas tran helper_base find i(VAMIR) at=15.99u
meas tran replica_base find v(xdut.xbc.rbase) at=15.99u
meas tran replica_emitter find v(xdut.xbc.remit) at=15.99u

* FIGURES
let segment = out[1,7] - out[0,6]
let error_pct = 100 * abs(segment / reference - 1)
let unary_error_max_pct = vecmax(error_pct)
let mirror_ratio_error_pct = 100 * abs(mirror / reference - 1)
let helper_vcb_max_v = v(vddl)[0] - vecmin(nodea_settled)
let helper_vcb_min_v = v(vddl)[0] - vecmax(nodea_settled)
let helper_ib_na = helper_base * 1e9
let replica_vcb_v = v(vdd)[0] - replica_base
let replica_vce_v = v(vdd)[0] - replica_emitter
let iref_ua = reference * 1e6
print unary_error_max_pct mirror_ratio_error_pct helper_vcb_max_v helper_vcb_min_v helper_ib_na
print replica_vcb_v replica_vce_v iref_ua
print error_pct
.endc
