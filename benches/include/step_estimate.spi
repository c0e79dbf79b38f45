* STEP ESTIMATE
* ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are present;
* xtrtol keeps its default of 7 with the sequencer co-simulated, which took the
* wake bench at tt from 2,660 to 1,880 time steps with the settling time 0.5 ns
* apart. Every digital event is still a breakpoint. The supply ramp bench does not
* include this file.
.option xtrtol=7
