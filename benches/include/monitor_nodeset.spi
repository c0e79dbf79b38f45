* SOLVER AID: SUPPLY MONITOR OF THE OPEN CORE
* The monitor's bandgap comparator has hysteresis and megohm nodes, and gmin stepping
* alone once failed on it at code 0. Its nodes start from their valid state at the
* supply, which is the only state a DC bench can reach.
.nodeset v(xdut.xmon.top)={vdd} v(xdut.xmon.t1)={vdd} v(xdut.xmon.xd)={0.455*vdd} v(xdut.xmon.tc)={0.72*vdd}
+ v(xdut.xmon.c2)={vdd} v(xdut.xmon.acc_okb)=0 v(xdut.xmon.acc_ok)={vdd} v(xdut.xmon.f)={vdd}
+ v(xdut.xmon.s)={vdd} v(xdut.xmon.settled)={vdd} v(xdut.xmon.done)={vdd} v(xdut.xmon.doneb)=0
