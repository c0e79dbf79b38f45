zarva-ladder vref_zero: READY with VREF held at 0, the reference loop, bias ready, the supply monitor and the sequencer
.include include/ctrl_cosim.spi
.include include/step_estimate.spi
.include include/clock.spi
.param clock_start = 8.76u
.include include/reset_released.spi
.include include/code_sources.spi

* SUPPLIES, VREF HELD AT 0
VDD vdd 0 PWL(0 0 100n {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREFS vref_source 0 0
RREF vref_source vref 1k
VRSS vssr 0 0

* LOGIC INPUT BUFFERS AND SHIFTERS, WIRED AS IN THE CORE
XBEN en_l_buf en_q vddl 0 sg13g2_buf_1
XBPRE pre_l_buf pre_q vddl 0 sg13g2_buf_1
XBBO boost_l_buf boost_q vddl 0 sg13g2_buf_1
XLEN vdd 0 en_l_buf en_h enb_h en_shifter
XLPRE vdd 0 pre_l_buf pre_h preb_h en_shifter
XLBO vdd 0 vddl boost_l_buf boost_h boostb_h level_shifter

* REFERENCE LOOP, BIAS READY AND MONITOR
* The array and the steering are left out: with VREF at 0 nothing flows into them,
* and bias ready reads only the reference loop. Node A is held at its working level.
XBIAS vdd 0 ib_opamp ib_replica ib_vcas pbias en_h boostb_h preb_h start_bias
XOPA vdd 0 vref s gate ib_opamp en_h enb_h sense vi_opamp
XVI vdd 0 vssr gate s nodea ib_opamp ib_buf ib_helper ib_vcas en_h enb_h vi_stage
XVCAS vdd 0 ib_vcas vcas en_h enb_h vcas_bias
XRDY vdd 0 vddl pbias ib_helper sense en_h bias_ok bias_ready
XMON vdd 0 vddl vref en_h vdd_ok vdd_monitor
VNODEA nodea 0 1.25
XMBUF ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ; the dump buffer's bias input
XMHELPER ib_helper ib_helper 0 0 sg13_hv_nmos w=4u l=2u ; the helper sink's bias diode
XPREF vdd 0 nodea 0 ib_replica pre_h preb_h nodea_precharge

* CODE 200
* PD is released 9 us after the supplies, once the supply filter is done, so that
* only the missing reference can hold READY low. The run covers three WAKE
* periods of eight clocks after the release.
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 {vddl}
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 {vddl}
VC7 code7_source 0 {vddl}
VPD pd_source 0 PWL(0 {vddl} 9.012u {vddl} 9.013u 0)
RPD pd_source pd 1k

.control
save v(ready_q) v(vdd_ok) v(bias_ok)
tran 10n 12.5u 0 50n uic
meas tran ready_max_v max v(ready_q)
meas tran vdd_ok_end_v find v(vdd_ok) at=12.5u
meas tran bias_ok_max_v max v(bias_ok) from=9u
print ready_max_v vdd_ok_end_v bias_ok_max_v
.endc
