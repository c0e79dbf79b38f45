zarva-ladder model: the steering pairs, the dump buffer and the load, with each group as a current sink
.include ../include/open_top.spi
.include ../include/code_dc.spi

* GROUP CURRENTS
* Each group line sinks its nominal share of the reference group's current. The
* model bench sets unit to the unit bench's reference-group current over 32.
.param unit = {vref / 375e3 / 32}
IG_B0 d_b0 0 {unit}
IG_B1 d_b1 0 {2 * unit}
IG_B2 d_b2 0 {4 * unit}
IG_B3 d_b3 0 {8 * unit}
IG_B4 d_b4 0 {16 * unit}
IG_S0 d_s0 0 {32 * unit}
IG_S1 d_s1 0 {32 * unit}
IG_S2 d_s2 0 {32 * unit}
IG_S3 d_s3 0 {32 * unit}
IG_S4 d_s4 0 {32 * unit}
IG_S5 d_s5 0 {32 * unit}
IG_S6 d_s6 0 {32 * unit}

* LOGIC BUFFERS AND ENABLE, AS IN THE CORE
XBEN en_l en_q vddl 0 sg13g2_buf_1
XBS0 s0_l s0_q vddl 0 sg13g2_buf_1
XBS1 s1_l s1_q vddl 0 sg13g2_buf_1
XBS2 s2_l s2_q vddl 0 sg13g2_buf_1
XBS3 s3_l s3_q vddl 0 sg13g2_buf_1
XBS4 s4_l s4_q vddl 0 sg13g2_buf_1
XBS5 s5_l s5_q vddl 0 sg13g2_buf_1
XBS6 s6_l s6_q vddl 0 sg13g2_buf_1
XBB0 b0_l b0_q vddl 0 sg13g2_buf_1
XBB1 b1_l b1_q vddl 0 sg13g2_buf_1
XBB2 b2_l b2_q vddl 0 sg13g2_buf_1
XBB3 b3_l b3_q vddl 0 sg13g2_buf_1
XBB4 b4_l b4_q vddl 0 sg13g2_buf_1
XLEN vdd 0 en_l en_h enb_h en_shifter

* STEERING PAIRS
XST0 vdd 0 vddl s0_l en_h d_s0 o_s0 m_s0 steer
XST1 vdd 0 vddl s1_l en_h d_s1 o_s1 m_s1 steer
XST2 vdd 0 vddl s2_l en_h d_s2 o_s2 m_s2 steer
XST3 vdd 0 vddl s3_l en_h d_s3 o_s3 m_s3 steer
XST4 vdd 0 vddl s4_l en_h d_s4 o_s4 m_s4 steer
XST5 vdd 0 vddl s5_l en_h d_s5 o_s5 m_s5 steer
XST6 vdd 0 vddl s6_l en_h d_s6 o_s6 m_s6 steer
XSB0 vdd 0 vddl b0_l en_h d_b0 o_b0 m_b0 steer
XSB1 vdd 0 vddl b1_l en_h d_b1 o_b1 m_b1 steer
XSB2 vdd 0 vddl b2_l en_h d_b2 o_b2 m_b2 steer
XSB3 vdd 0 vddl b3_l en_h d_b3 o_b3 m_b3 steer
XSB4 vdd 0 vddl b4_l en_h d_b4 o_b4 m_b4 steer
VO_B0 iout o_b0 0
VO_B1 iout o_b1 0
VO_B2 iout o_b2 0
VO_B3 iout o_b3 0
VO_B4 iout o_b4 0
VO_S0 iout o_s0 0
VO_S1 iout o_s1 0
VO_S2 iout o_s2 0
VO_S3 iout o_s3 0
VO_S4 iout o_s4 0
VO_S5 iout o_s5 0
VO_S6 iout o_s6 0
VD_B0 dump m_b0 0
VD_B1 dump m_b1 0
VD_B2 dump m_b2 0
VD_B3 dump m_b3 0
VD_B4 dump m_b4 0
VD_S0 dump m_s0 0
VD_S1 dump m_s1 0
VD_S2 dump m_s2 0
VD_S3 dump m_s3 0
VD_S4 dump m_s4 0
VD_S5 dump m_s5 0
VD_S6 dump m_s6 0

* DUMP BUFFER
* One unit of the reference current biases it, as vi_stage's copy does in the core.
IBUF vdd ib_buf {32 * unit}
XDB vdd 0 iout dump dump ib_buf en_h enb_h dump_buffer
XCWO iout 0 cparasitic c=150f
XCWD dump 0 cparasitic c=150f

* CODES 31 AND 224
VCODE code 0 31

.control
save i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3) i(VO_S4)
+ i(VO_S5) i(VO_S6) i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6) v(iout) v(dump) v(d_b0) v(d_b1) v(d_b2) v(d_b3) v(d_b4) v(d_s0) v(d_s1)
+ v(d_s2) v(d_s3) v(d_s4) v(d_s5) v(d_s6)

* B0 to B4, then S0 to S6; row 12 holds the output and dump line voltages. Columns:
* the current into the output drain, into the dump drain, and the group line's voltage.
foreach code 31 224
  alter VCODE dc=$code
  op
  compose index values 0 1 2 3 4 5 6 7 8 9 10 11 12
  compose to_output values i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3)
+ i(VO_S4) i(VO_S5) i(VO_S6) v(iout)
  compose to_dump values i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6) v(dump)
  compose line_voltage values v(d_b0) v(d_b1) v(d_b2) v(d_b3) v(d_b4) v(d_s0) v(d_s1) v(d_s2) v(d_s3) v(d_s4)
+ v(d_s5) v(d_s6) 0
  setscale index
  wrdata steering_{$code}.txt to_output to_dump line_voltage
end
.endc
