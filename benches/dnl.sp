zarva-ladder dnl: group currents of the whole core at code 127, one operating point
.include include/open_top.spi

* SOLVER AID
* Newton's method from the starting point here did not converge for the whole
* core's operating point within 1,000 iterations at tt, so the first 100
* iterations are skipped and gmin stepping starts at once. A 1 Tohm shunt
* from every node to ground cuts the gmin stepping by about a tenth; it adds
* a few picoamperes to each group current of 100 nA or more, under 0.0001 LSB.
.option noopiter rshunt=1e12

* CORE, EVERY GROUP LINE THROUGH AN AMMETER
XDUT vdd 0 vddl vssr vref iout en 0 s_on s_on s_on 0 0 0 0 b_on b_on b_on b_on b_on vdd_ok
+ nodea nodea nodea base base gate gate dump dump
+ d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4
+ sw_s0 sw_s1 sw_s2 sw_s3 sw_s4 sw_s5 sw_s6 sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 zarva_ladder_core_open
VAB0 sw_b0 d_b0 0
VAB1 sw_b1 d_b1 0
VAB2 sw_b2 d_b2 0
VAB3 sw_b3 d_b3 0
VAB4 sw_b4 d_b4 0
VAS0 sw_s0 d_s0 0
VAS1 sw_s1 d_s1 0
VAS2 sw_s2 d_s2 0
VAS3 sw_s3 d_s3 0
VAS4 sw_s4 d_s4 0
VAS5 sw_s5 d_s5 0
VAS6 sw_s6 d_s6 0

* CODE 127
* Every group current is read at once, so DNL and INL over all 256 codes follow
* from one operating point. Code 127 splits the groups between IOUT and DUMP at
* the major carry, and the output current checks the sum of those on IOUT.
VEN en_source 0 {vddl}
REN en_source en 1k
VS s_source 0 {vddl}
RS s_source s_on 1k
VB b_source 0 {vddl}
RB b_source b_on 1k

.control
save i(VLOAD) i(VAB0) i(VAB1) i(VAB2) i(VAB3) i(VAB4) i(VAS0) i(VAS1) i(VAS2) i(VAS3) i(VAS4) i(VAS5) i(VAS6)
op
* B0 to B4, then S0 to S6, as the linearity code orders the controls; 12 is the output
let current0 = i(VAB0)
let current1 = i(VAB1)
let current2 = i(VAB2)
let current3 = i(VAB3)
let current4 = i(VAB4)
let current5 = i(VAS0)
let current6 = i(VAS1)
let current7 = i(VAS2)
let current8 = i(VAS3)
let current9 = i(VAS4)
let current10 = i(VAS5)
let current11 = i(VAS6)
let current12 = i(VLOAD)
echo "0 $&current0" > dnl_controls.txt
echo "1 $&current1" >> dnl_controls.txt
echo "2 $&current2" >> dnl_controls.txt
echo "3 $&current3" >> dnl_controls.txt
echo "4 $&current4" >> dnl_controls.txt
echo "5 $&current5" >> dnl_controls.txt
echo "6 $&current6" >> dnl_controls.txt
echo "7 $&current7" >> dnl_controls.txt
echo "8 $&current8" >> dnl_controls.txt
echo "9 $&current9" >> dnl_controls.txt
echo "10 $&current10" >> dnl_controls.txt
echo "11 $&current11" >> dnl_controls.txt
echo "12 $&current12" >> dnl_controls.txt
.endc
