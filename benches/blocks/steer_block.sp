steer block bench

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* LOGIC INPUTS
vin in_src 0 PULSE(0 {vddl} 100n 1n 1n 499n 1000n)
xbin in in_src vddl 0 sg13g2_buf_1
ven en_src 0 PWL(0 {vddl} 1400n {vddl} 1401n 0)
xben en_l en_src vddl 0 sg13g2_buf_1
xlsen vdd 0 en_l en enb en_shifter

* SEGMENT CURRENT
* The sink stands in for one unary group of the array, and the capacitor for
* its collectors.
icol col 0 3.2u
xccol col 0 cparasitic c=1p
vcas vcas 0 1.1
xmcas d vcas col 0 sg13_hv_nmos w=32u l=0.5u ng=4

.include ../../cells/steer.spice
xdut vdd 0 vddl in en d iout dump steer

* OUTPUT LOAD
* The background sink stands for the other segments at mid scale.
vload vdd load_top 0
xload iout iout load_top vdd sg13_hv_pmos w=10u l=2u
xciout iout 0 cparasitic c=200f
iback iout 0 12.8u
* The dump source is set to the operating-point IOUT level before the transient.
vdump dump 0 {vdd-1}

.control
set num_threads=1
save v(vdd) v(vddl) v(in) v(en) v(xdut.in_h) v(d) v(iout) i(vload) v(xdut.gate_out) v(xdut.gate_dump)
op
let iout_dc = v(iout)
alter vdump dc = $&iout_dc
tran 0.1n 1800n

* LEVEL SHIFTER DELAY
let half_vddl = v(vddl)[0] / 2
let half_vdd = v(vdd)[0] / 2
meas tran ls_rise_s trig v(in) val=$&half_vddl rise=1 targ v(xdut.in_h) val=$&half_vdd rise=1
meas tran ls_fall_s trig v(in) val=$&half_vddl fall=1 targ v(xdut.in_h) val=$&half_vdd fall=1

* SWITCH GATE CROSSINGS
let gate_difference = v(xdut.gate_out) - v(xdut.gate_dump)
meas tran cross_on_s when gate_difference=0 rise=1 from=100n to=590n
meas tran cross_off_s when gate_difference=0 fall=1 from=600n to=1090n
meas tran cross_on_v find v(xdut.gate_out) at=cross_on_s
meas tran cross_off_v find v(xdut.gate_out) at=cross_off_s

* OUTPUT CURRENT
meas tran d_rest_v find v(d) at=90n
meas tran d_min_v min v(d) from=90n to=1800n
meas tran i_on find i(vload) at=590n
meas tran i_off find i(vload) at=1090n
meas tran i_en_low find i(vload) at=1790n
let err_on = abs(i(vload) - i_on)
let err_off = abs(i(vload) - i_off)
meas tran t_on_last when err_on=50n fall=last from=100n to=590n
meas tran t_off_last when err_off=50n fall=last from=600n to=1090n

* FIGURES
let ls_delay_rise_ns = ls_rise_s * 1e9
let ls_delay_fall_ns = ls_fall_s * 1e9
let ls_delay_ns = (ls_delay_rise_ns + ls_delay_fall_ns + abs(ls_delay_rise_ns - ls_delay_fall_ns)) / 2
let cross_on_frac = cross_on_v / v(vdd)[0]
let cross_off_frac = cross_off_v / v(vdd)[0]
let settle_on_ns = (t_on_last - 100n) * 1e9
let settle_off_ns = (t_off_last - 600n) * 1e9
let settle_ns = (settle_on_ns + settle_off_ns + abs(settle_on_ns - settle_off_ns)) / 2
let step_ua = (i_on - i_off) * 1e6
let en_low_excess_na = (i_en_low - i_off) * 1e9
print ls_delay_rise_ns ls_delay_fall_ns ls_delay_ns cross_on_frac cross_off_frac d_rest_v d_min_v
print step_ua settle_on_ns settle_off_ns settle_ns en_low_excess_na
.endc
