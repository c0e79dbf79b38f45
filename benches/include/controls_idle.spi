* CONTROLS AS THE SEQUENCER HOLDS THEM IN POWER-DOWN
* EN, PRE, BOOST and every steering control low, through the bench's source impedance.
VIDLE idle_source 0 0
REN idle_source en_q 1k
RPRE idle_source pre_q 1k
RBOOST idle_source boost_q 1k
RS0 idle_source s0_q 1k
RS1 idle_source s1_q 1k
RS2 idle_source s2_q 1k
RS3 idle_source s3_q 1k
RS4 idle_source s4_q 1k
RS5 idle_source s5_q 1k
RS6 idle_source s6_q 1k
RB0 idle_source b0_q 1k
RB1 idle_source b1_q 1k
RB2 idle_source b2_q 1k
RB3 idle_source b3_q 1k
RB4 idle_source b4_q 1k
