zarva-ladder function: ascending code pattern through the sequencer
.include include/supplies_ramp.spi
.include include/macro.spi
.include include/ctrl_cosim.spi
.include include/clock.spi
.include include/code_sources.spi

* PATTERN 0, 1, 31, 32, 127, 128, 200, 255, CHANGED BETWEEN CLOCK EDGES
* Code 1 after code 0 is held 3 us, because the load is in weak inversion there.
* The pattern starts once VDD has been valid for the sequencer's count.
VC0 code0_source 0 PWL(0 0 7u 0 7.001u {vddl} 11u {vddl} 11.001u 0 12u 0 12.001u {vddl} 13u 
+ {vddl} 13.001u 0 15u 0 15.001u {vddl})
VC1 code1_source 0 PWL(0 0 10u 0 10.001u {vddl} 11u {vddl} 11.001u 0 12u 0 12.001u {vddl} 13u 
+ {vddl} 13.001u 0 15u 0 15.001u {vddl})
VC2 code2_source 0 PWL(0 0 10u 0 10.001u {vddl} 11u {vddl} 11.001u 0 12u 0 12.001u {vddl} 13u 
+ {vddl} 13.001u 0 15u 0 15.001u {vddl})
VC3 code3_source 0 PWL(0 0 10u 0 10.001u {vddl} 11u {vddl} 11.001u 0 12u 0 12.001u {vddl} 13u 
+ {vddl} 13.001u 0 14u 0 14.001u {vddl})
VC4 code4_source 0 PWL(0 0 10u 0 10.001u {vddl} 11u {vddl} 11.001u 0 12u 0 12.001u {vddl} 13u 
+ {vddl} 13.001u 0 15u 0 15.001u {vddl})
VC5 code5_source 0 PWL(0 0 11u 0 11.001u {vddl} 13u {vddl} 13.001u 0 15u 0 15.001u {vddl})
VC6 code6_source 0 PWL(0 0 12u 0 12.001u {vddl} 13u {vddl} 13.001u 0 14u 0 14.001u {vddl})
VC7 code7_source 0 PWL(0 0 13u 0 13.001u {vddl})

* POWER-DOWN RELEASED EARLY
VPD pd_source 0 PWL(0 {vddl} 0.1u {vddl} 0.101u 0)
RPD pd_source pd 1k

.control
tran 10n 17u 0 50n uic
meas tran code_0 find i(VLOAD) at=6.99u
meas tran code_1 find i(VLOAD) at=9.99u
meas tran code_31 find i(VLOAD) at=10.99u
meas tran code_32 find i(VLOAD) at=11.99u
meas tran code_127 find i(VLOAD) at=12.99u
meas tran code_128 find i(VLOAD) at=13.99u
meas tran code_200 find i(VLOAD) at=14.99u
meas tran code_255 find i(VLOAD) at=16.99u
meas tran code_1_at_1us find i(VLOAD) at=8u
echo "0 $&code_0" > function_codes.txt
echo "1 $&code_1" >> function_codes.txt
echo "31 $&code_31" >> function_codes.txt
echo "32 $&code_32" >> function_codes.txt
echo "127 $&code_127" >> function_codes.txt
echo "128 $&code_128" >> function_codes.txt
echo "200 $&code_200" >> function_codes.txt
echo "255 $&code_255" >> function_codes.txt
.endc
