* RESET
* RST_N is held low while the logic rail comes up and released at 200 ns, as the
* pin contract asks.
VRST rst_source 0 PWL(0 0 200n 0 201n {vddl})
RRST rst_source rst_n 1k
