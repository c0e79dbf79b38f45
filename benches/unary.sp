zarva-ladder unary: unary segment currents against the reference current
.include include/open_top.spi

* CORE, AMMETERS AT NODE A AND ON EVERY UNARY GROUP LINE
XDUT vdd 0 vddl vssr vref iout en 0 0 s_on s_on s_on s_on s_on s_on s_on 0 0 0 0 0 vdd_ok bias_ok
+ nodea_vi nodea_mir nodea_cas base base gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ sw_s0 sw_s1 sw_s2 sw_s3 sw_s4 sw_s5 sw_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ iout iout iout iout iout iout iout iout iout iout iout iout
+ dump dump dump dump dump dump dump dump dump dump dump dump
+ en_h 0 zarva_ladder_core_open
VAVI nodea_vi nodea 0
VAMIR nodea nodea_mir 0
VACAS nodea nodea_cas 0
VAS0 sw_s0 d_s0 0
VAS1 sw_s1 d_s1 0
VAS2 sw_s2 d_s2 0
VAS3 sw_s3 d_s3 0
VAS4 sw_s4 d_s4 0
VAS5 sw_s5 d_s5 0
VAS6 sw_s6 d_s6 0

* CONTROLS
* Code 224, every segment on IOUT and the binary part off, so the output sits
* near its lowest. Node A does not move with the code, because steering only
* moves the collector currents between IOUT and DUMP, so one operating point
* gives every figure.
VEN en_source 0 {vddl}
REN en_source en 1k
VS s_source 0 {vddl}
RS s_source s_on 1k

* SOLVER AID
* A 100 Gohm shunt from every node to ground, which the design does not have.
* With the helper's collector on VDD (the planted fault of the beta helper) the
* operating point at tt ended in "timestep too small" without a shunt; with 1 Tohm
* the unplanted bench did so at tt too (see the design notes, "Mismatch operating
* points and the monitor's off state"). It adds tens of picoamperes to currents
* of 100 nA and more.
.option rshunt=1e11

.control
set num_threads=1
op
let reference = i(VRSS)
let segment = vector(7)
let segment[0] = i(VAS0)
let segment[1] = i(VAS1)
let segment[2] = i(VAS2)
let segment[3] = i(VAS3)
let segment[4] = i(VAS4)
let segment[5] = i(VAS5)
let segment[6] = i(VAS6)

* FIGURES
let error_pct = 100 * abs(segment / reference - 1)
let unary_error_max_pct = vecmax(error_pct)
let mirror_ratio_error_pct = 100 * abs(i(VAVI) / reference - 1)
let helper_vcb_v = v(vddl) - v(nodea)
let helper_ib_na = i(VAMIR) * 1e9
let replica_vcb_v = v(xdut.xbc.rcol) - v(xdut.xbc.rbase)
let replica_vce_v = v(xdut.xbc.rcol) - v(xdut.xbc.remit)
let iref_ua = reference * 1e6
let iout_ua = i(VLOAD) * 1e6
print unary_error_max_pct mirror_ratio_error_pct helper_vcb_v helper_ib_na
print replica_vcb_v replica_vce_v iref_ua iout_ua
print error_pct
.endc
