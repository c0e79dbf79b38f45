zarva-ladder function: ascending code pattern through the sequencer
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/step_estimate.spi
.include include/clock.spi
.param clock_start = 7.51u
.include include/reset_released.spi
.include include/code_sources.spi

* PATTERN 0, 1, 31, 32, 127, 128, 200, 255, CHANGED BETWEEN CLOCK EDGES
* Code 0 loads about 9.26 us in, once PD has been released with the supply filter
* done. Code 1 after code 0 is held 2 us, because the load runs in weak inversion
* there; every other code is held 0.5 us.
VC0 code0_source 0 PWL(0 0 10.25u 0 10.251u {vddl} 12.75u {vddl} 12.751u 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.75u 0 14.751u {vddl})
VC1 code1_source 0 PWL(0 0 12.25u 0 12.251u {vddl} 12.75u {vddl} 12.751u 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.75u 0 14.751u {vddl})
VC2 code2_source 0 PWL(0 0 12.25u 0 12.251u {vddl} 12.75u {vddl} 12.751u 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.75u 0 14.751u {vddl})
VC3 code3_source 0 PWL(0 0 12.25u 0 12.251u {vddl} 12.75u {vddl} 12.751u 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.25u 0 14.251u {vddl})
VC4 code4_source 0 PWL(0 0 12.25u 0 12.251u {vddl} 12.75u {vddl} 12.751u 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.75u 0 14.751u {vddl})
VC5 code5_source 0 PWL(0 0 12.75u 0 12.751u {vddl} 13.75u {vddl} 13.751u 0 14.75u 0 14.751u {vddl})
VC6 code6_source 0 PWL(0 0 13.25u 0 13.251u {vddl} 13.75u {vddl} 13.751u 0 14.25u 0 14.251u {vddl})
VC7 code7_source 0 PWL(0 0 13.75u 0 13.751u {vddl})

* POWER-DOWN RELEASED ONCE THE SUPPLY FILTER IS DONE
VPD pd_source 0 PWL(0 {vddl} 8.012u {vddl} 8.013u 0)
RPD pd_source pd 1k

.control
save i(VLOAD)
tran 10n 15.25u 0 50n uic
meas tran code_0 find i(VLOAD) at=10.24u
meas tran code_1 find i(VLOAD) at=12.24u
meas tran code_31 find i(VLOAD) at=12.74u
meas tran code_32 find i(VLOAD) at=13.24u
meas tran code_127 find i(VLOAD) at=13.74u
meas tran code_128 find i(VLOAD) at=14.24u
meas tran code_200 find i(VLOAD) at=14.74u
meas tran code_255 find i(VLOAD) at=15.24u
meas tran code_1_at_1us find i(VLOAD) at=11.25u
echo "0 $&code_0" > function_codes.txt
echo "1 $&code_1" >> function_codes.txt
echo "31 $&code_31" >> function_codes.txt
echo "32 $&code_32" >> function_codes.txt
echo "127 $&code_127" >> function_codes.txt
echo "128 $&code_128" >> function_codes.txt
echo "200 $&code_200" >> function_codes.txt
echo "255 $&code_255" >> function_codes.txt
.endc
