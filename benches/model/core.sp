zarva-ladder model: each steering pair's output and dump currents at codes 0, 31, 224 and 255
.include ../include/open_top.spi
.include ../include/code_dc.spi
.include ../include/core_pairs.spi

* SOLVER AID
* The same as the dnl bench's: Newton's method from the starting point does not
* converge for the whole core, so gmin stepping starts at once, and a 100 Gohm shunt
* on every node helps it (with 1 Tohm the operating point at tt failed; design notes,
* "Mismatch operating points and the monitor's off state").
.option noopiter rshunt=1e11

* CODES
* Codes 31 and 224 are the dnl bench's two operating points; codes 0 and 255 are run
* directly to check the currents that the model and the dnl bench form from them.
VCODE code 0 31

.control
save i(VLOAD) i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3) i(VO_S4)
+ i(VO_S5) i(VO_S6) i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6)

* Rows and columns as the dnl bench writes them: B0 to B4, then S0 to S6, row 12 the
* load; the current into the output drain, then into the dump drain.
foreach code 0 31 224 255
  alter VCODE dc=$code
  op
  compose index values 0 1 2 3 4 5 6 7 8 9 10 11 12
  compose to_output values i(VO_B0) i(VO_B1) i(VO_B2) i(VO_B3) i(VO_B4) i(VO_S0) i(VO_S1) i(VO_S2) i(VO_S3)
+ i(VO_S4) i(VO_S5) i(VO_S6) i(VLOAD)
  compose to_dump values i(VD_B0) i(VD_B1) i(VD_B2) i(VD_B3) i(VD_B4) i(VD_S0) i(VD_S1) i(VD_S2) i(VD_S3)
+ i(VD_S4) i(VD_S5) i(VD_S6) 0
  setscale index
  wrdata core_pairs_{$code}.txt to_output to_dump
end
.endc
