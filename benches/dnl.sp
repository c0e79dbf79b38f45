zarva-ladder dnl: each steering pair's output and dump currents at codes 31 and 224
.include include/open_top.spi
.include include/code_dc.spi
.include include/core_pairs.spi

* SOLVER AID
* Newton's method from the starting point here did not converge for the whole
* core's operating point within 1,000 iterations at tt, so the first 100
* iterations are skipped and gmin stepping starts at once. A shunt of 100 Gohm
* from every node to ground helps the rest: with 1 Tohm, some of the 80 mismatch
* samples and tt ended in "timestep too small" at code 31 (see the design notes,
* "Mismatch operating points and the monitor's off state"). The shunts are a
* solver aid that the design does not have, and they make the figures slightly
* worse: at tt the 100 Gohm run reads 0.0043 LSB for the largest DNL against
* 0.0027 LSB with 1 Tohm, 0.025 nA into an output that is off against 0.0025 nA,
* and an LSB 0.03 % larger (the 1 Tohm figures from one signoff run, the
* 100 Gohm ones from a run of this deck alone at tt).
.option noopiter rshunt=1e11

* CODES 31 AND 224
* At code 31 every binary pair steers to IOUT and every segment to the dump line;
* at code 224 the other way round. Every group is read once on and once off, and
* every code is formed from the currents that reach IOUT.
VCODE code 0 31

.control
save i(VLOAD) i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3) i(VO_S4)
+ i(VO_S5) i(VO_S6) i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6)

* B0 to B4, then S0 to S6, as the linearity code orders the controls; 12 is the
* load. Columns: the current into the output drain, then into the dump drain.
foreach code 31 224
  alter VCODE dc=$code
  op
  compose index values 0 1 2 3 4 5 6 7 8 9 10 11 12
  compose output values i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3)
+ i(VO_S4) i(VO_S5) i(VO_S6) i(VLOAD)
  compose dump values i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6) 0
  setscale index
  wrdata dnl_pairs_{$code}.txt output dump
end
.endc
