.include ctrl_cosim.spi
.include step_estimate.spi
.include clock.spi
.param clock_start = 10n
.include reset_released.spi
.include code_sources.spi

* SUPPLIES
* VDD and the reference ramp together over {ramp}, as a bandgap's output would
* follow its own supply; the logic rail is up within 100 ns.
VDD vdd 0 PWL(0 0 {ramp} {vdd})
VDDL vddl 0 PWL(0 0 100n {vddl})
VREF vref_source 0 PWL(0 0 {ramp} {vref})
RREF vref_source vref 1k

* ENABLE PATH AND MONITOR, WIRED AS IN THE CORE
XBEN en_l_buf en_q vddl 0 sg13g2_buf_1
XLEN vdd 0 en_l_buf en_h enb_h en_shifter
XMON vdd 0 vddl vref en_h vdd_ok vdd_monitor
XCW vdd_ok 0 cparasitic c=20f

* BIAS READY HELD HIGH, CODE 0, POWER-DOWN LOW
VBIAS bias_source 0 {vddl}
RBIAS bias_source bias_ok 1k
VC0 code0_source 0 0
VC1 code1_source 0 0
VC2 code2_source 0 0
VC3 code3_source 0 0
VC4 code4_source 0 0
VC5 code5_source 0 0
VC6 code6_source 0 0
VC7 code7_source 0 0
VPD pd_source 0 0
RPD pd_source pd 1k

