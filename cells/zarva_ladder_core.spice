* The loops of the core, each group's line from its cascode to its steering pair,
* each pair's output and dump drains, and the supply monitor's enable pass through
* ports of zarva_ladder_core_open, so a bench can cut one with an ammeter or a Tian
* probe, or hold the monitor off where no figure reads it. zarva_ladder_core is the
* same cell with every such port joined; both are the one netlist of the macro's core.

.subckt zarva_ladder_core_open VDD VSS VDDL VSSR VREF IOUT EN PRE BOOST S0 S1 S2 S3 S4 S5 S6 B0 B1 B2 B3 B4
+ VDD_OK BIAS_OK
+ NODEA_VI NODEA_MIR NODEA_CAS BASE_MIR BASE_ARR GATE_OPA GATE_VI DUMP_OUT DUMP_IN
+ D_S0 D_S1 D_S2 D_S3 D_S4 D_S5 D_S6 D_B0 D_B1 D_B2 D_B3 D_B4
+ STEER_S0 STEER_S1 STEER_S2 STEER_S3 STEER_S4 STEER_S5 STEER_S6 STEER_B0 STEER_B1 STEER_B2 STEER_B3 STEER_B4
+ OUT_S0 OUT_S1 OUT_S2 OUT_S3 OUT_S4 OUT_S5 OUT_S6 OUT_B0 OUT_B1 OUT_B2 OUT_B3 OUT_B4
+ DMP_S0 DMP_S1 DMP_S2 DMP_S3 DMP_S4 DMP_S5 DMP_S6 DMP_B0 DMP_B1 DMP_B2 DMP_B3 DMP_B4
+ EN_H MON_EN

* LOGIC INPUT BUFFERS
XBEN en_l EN VDDL VSS sg13g2_buf_1
XBPRE pre_l PRE VDDL VSS sg13g2_buf_1
XBBO boost_l BOOST VDDL VSS sg13g2_buf_1
XBS0 s0_l S0 VDDL VSS sg13g2_buf_1
XBS1 s1_l S1 VDDL VSS sg13g2_buf_1
XBS2 s2_l S2 VDDL VSS sg13g2_buf_1
XBS3 s3_l S3 VDDL VSS sg13g2_buf_1
XBS4 s4_l S4 VDDL VSS sg13g2_buf_1
XBS5 s5_l S5 VDDL VSS sg13g2_buf_1
XBS6 s6_l S6 VDDL VSS sg13g2_buf_1
XBB0 b0_l B0 VDDL VSS sg13g2_buf_1
XBB1 b1_l B1 VDDL VSS sg13g2_buf_1
XBB2 b2_l B2 VDDL VSS sg13g2_buf_1
XBB3 b3_l B3 VDDL VSS sg13g2_buf_1
XBB4 b4_l B4 VDDL VSS sg13g2_buf_1

* ENABLE, PRECHARGE AND BOOST SHIFTERS
* The enable and precharge shifters are ratioed and resolve low with VDDL absent,
* so neither the reference nor the precharge follower can turn on while the logic
* rail is down. The boost shifter needs no such state: the start bias it steers is
* off while EN is low.
XLEN VDD VSS en_l EN_H enb_h en_shifter
XLPRE VDD VSS pre_l pre_h preb_h en_shifter
XLBO VDD VSS VDDL boost_l boost_h boostb_h level_shifter

* SUPPLY MONITOR AND BIAS READY
XMON VDD VSS VDDL VREF MON_EN VDD_OK vdd_monitor
XRDY VDD VSS VDDL pbias ib_helper sense EN_H BIAS_OK bias_ready

* REFERENCE
XBIAS VDD VSS ib_opamp ib_replica ib_vcas pbias EN_H boostb_h preb_h start_bias
XOPA VDD VSS VREF s GATE_OPA ib_opamp EN_H enb_h sense vi_opamp
XVI VDD VSS VSSR GATE_VI s NODEA_VI ib_opamp ib_buf ib_helper ib_vcas EN_H enb_h vi_stage
XVCAS VDD VSS ib_vcas vcas EN_H enb_h vcas_bias

* MIRROR, ARRAY AND CASCODES
XMIR VDD VSS VDDL NODEA_MIR BASE_MIR nodea_comp ib_helper EN_H enb_h npn_mirror
XPRE VDD VSS NODEA_MIR nodea_comp ib_replica pre_h preb_h nodea_precharge
XARR BASE_ARR c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4 VSS npn_array
XCAS vcas c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4
+ NODEA_CAS d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4 VSS cascodes

* BASE-CURRENT CANCELLATION
XBC VDD VSS NODEA_MIR ib_helper enb_h base_cancel

* STEERING
XST0 VDD VSS VDDL s0_l EN_H STEER_S0 OUT_S0 DMP_S0 steer
XST1 VDD VSS VDDL s1_l EN_H STEER_S1 OUT_S1 DMP_S1 steer
XST2 VDD VSS VDDL s2_l EN_H STEER_S2 OUT_S2 DMP_S2 steer
XST3 VDD VSS VDDL s3_l EN_H STEER_S3 OUT_S3 DMP_S3 steer
XST4 VDD VSS VDDL s4_l EN_H STEER_S4 OUT_S4 DMP_S4 steer
XST5 VDD VSS VDDL s5_l EN_H STEER_S5 OUT_S5 DMP_S5 steer
XST6 VDD VSS VDDL s6_l EN_H STEER_S6 OUT_S6 DMP_S6 steer
XSB0 VDD VSS VDDL b0_l EN_H STEER_B0 OUT_B0 DMP_B0 steer
XSB1 VDD VSS VDDL b1_l EN_H STEER_B1 OUT_B1 DMP_B1 steer
XSB2 VDD VSS VDDL b2_l EN_H STEER_B2 OUT_B2 DMP_B2 steer
XSB3 VDD VSS VDDL b3_l EN_H STEER_B3 OUT_B3 DMP_B3 steer
XSB4 VDD VSS VDDL b4_l EN_H STEER_B4 OUT_B4 DMP_B4 steer

* DUMP BUFFER
XDB VDD VSS IOUT DUMP_IN DUMP_OUT ib_buf EN_H enb_h dump_buffer

* WIRE LOADS
XCWA NODEA_CAS VSS cparasitic c=150f
XCWO IOUT VSS cparasitic c=150f
XCWD DUMP_IN VSS cparasitic c=150f
XCWV vcas VSS cparasitic c=100f

.ends zarva_ladder_core_open

.subckt zarva_ladder_core VDD VSS VDDL VSSR VREF IOUT EN PRE BOOST S0 S1 S2 S3 S4 S5 S6 B0 B1 B2 B3 B4
+ VDD_OK BIAS_OK
XCORE VDD VSS VDDL VSSR VREF IOUT EN PRE BOOST S0 S1 S2 S3 S4 S5 S6 B0 B1 B2 B3 B4 VDD_OK BIAS_OK
+ nodea nodea nodea base base gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ IOUT IOUT IOUT IOUT IOUT IOUT IOUT IOUT IOUT IOUT IOUT IOUT
+ dump dump dump dump dump dump dump dump dump dump dump dump en_h en_h zarva_ladder_core_open
.ends zarva_ladder_core
