zarva-ladder mirror_loop: beta-helper loop gain at the base line, Tian probe
.include include/open_top.spi

* SOLVER
* This bench has no transient to start from: its operating point of the whole
* core converges by gmin stepping or not by chance of the pivot order. With
* KLU it failed at slow (ss, -40 C, 2.7 V) once the enable shifter gained a
* capacitor; ngspice's own sparse solver converges at every corner and
* crossing. The circuit is the same.
.option sparse

* CORE, ALL SEGMENTS TO DUMP, LOOP CUT AT THE BASE LINE
XDUT vdd 0 vddl vssr vref iout en_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd_ok bias_ok
+ nodea nodea nodea base_mir base_arr gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ iout iout iout iout iout iout iout iout iout iout iout iout
+ dump dump dump dump dump dump dump dump dump dump dump dump
+ en_h 0 zarva_ladder_core_open
VEN en_source 0 {vddl}
REN en_source en_l 1k
VPROBE base_arr base_mir DC 0 AC 1
IPROBE 0 base_arr DC 0 AC 0

.control
ac dec 20 1k 1g
let vv = v(base_arr)
let iv = i(VPROBE)
alter VPROBE acmag=0
alter IPROBE acmag=1
ac dec 20 1k 1g
let d = 2 * (ac1.iv * v(base_arr) - ac1.vv * i(VPROBE)) + ac1.vv + i(VPROBE)
let loop = -1 / (1 - 1 / d)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=$&ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = loop_db[0]
print pm_deg dc_gain_db
.endc
