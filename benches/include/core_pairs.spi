* CORE, EVERY STEERING PAIR'S TWO DRAINS THROUGH AMMETERS
* Each pair's output drain reaches IOUT through VO_*, its dump drain the dump line
* through VD_*; both ammeters read positive for current into the pair. The supply
* monitor's comparator is held off: no DC figure reads it, and its hysteresis and
* megohm nodes made the operating point fail in mismatch samples at -40 C.
XDUT vdd 0 vddl vssr vref iout en_q pre_q boost_q s0_q s1_q s2_q s3_q s4_q s5_q s6_q b0_q b1_q b2_q b3_q b4_q
+ vdd_ok bias_ok
+ nodea nodea nodea base base gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ o_s0 o_s1 o_s2 o_s3 o_s4 o_s5 o_s6 o_b0 o_b1 o_b2 o_b3 o_b4
+ m_s0 m_s1 m_s2 m_s3 m_s4 m_s5 m_s6 m_b0 m_b1 m_b2 m_b3 m_b4
+ en_h 0 zarva_ladder_core_open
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
