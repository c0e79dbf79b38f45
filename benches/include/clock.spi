* CLOCK, 8 MHZ
* Its first rising edge is at the bench's clock_start. A bench that waits in
* power-down starts it shortly before the release: the sequencer's registers are
* cleared while PD is high, and the idle macro is spared two thousand time steps.
VCLK clk_source 0 PULSE(0 {vddl} {clock_start} 1n 1n 61.5n 125n)
RCLK clk_source clk 1k
