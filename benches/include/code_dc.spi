* CODE DECODE FOR DC SWEEPS
* The bench decodes v(code) here in place of the sequencer, which runs only in transients.
BEN en_d 0 V = {vddl}
BPRE pre_d 0 V = 0
BBOOST boost_d 0 V = 0
BS0 s0_d 0 V = {vddl} * u(v(code) - 31.5)
BS1 s1_d 0 V = {vddl} * u(v(code) - 63.5)
BS2 s2_d 0 V = {vddl} * u(v(code) - 95.5)
BS3 s3_d 0 V = {vddl} * u(v(code) - 127.5)
BS4 s4_d 0 V = {vddl} * u(v(code) - 159.5)
BS5 s5_d 0 V = {vddl} * u(v(code) - 191.5)
BS6 s6_d 0 V = {vddl} * u(v(code) - 223.5)
BB0 b0_d 0 V = {vddl} * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))
BB1 b1_d 0 V = {vddl} * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BB2 b2_d 0 V = {vddl} * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BB3 b3_d 0 V = {vddl} * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
BB4 b4_d 0 V = {vddl} * (floor((v(code) + 0.25) / 16) - 2 * floor((v(code) + 0.25) / 32))

* SOURCE IMPEDANCE
REN en_d en_q 1k
RPRE pre_d pre_q 1k
RBOOST boost_d boost_q 1k
RS0 s0_d s0_q 1k
RS1 s1_d s1_q 1k
RS2 s2_d s2_q 1k
RS3 s3_d s3_q 1k
RS4 s4_d s4_q 1k
RS5 s5_d s5_q 1k
RS6 s6_d s6_q 1k
RB0 b0_d b0_q 1k
RB1 b1_d b1_q 1k
RB2 b2_d b2_q 1k
RB3 b3_d b3_q 1k
RB4 b4_d b4_q 1k
