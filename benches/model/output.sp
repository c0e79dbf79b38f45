zarva-ladder model: each group's current against the voltage of its line to the steering pair
.include include/array_block.spi

* SWEEP
* The lines span the switches' source voltages, from the lowest output level at full
* scale to code 0. The reference group stays at node A, so its current shows what the
* sweep does to the base line.
.dc VDLINE 1.2 {vdd - 0.4} {(vdd - 1.6) / 8}

.control
run
* B0 to B4, then S0 to S6, as the linearity code orders the controls; then REF
let reference_group = i(VACAS)
wrdata output_groups.txt i(VAB0) i(VAB1) i(VAB2) i(VAB3) i(VAB4) i(VAS0) i(VAS1) i(VAS2) i(VAS3) i(VAS4)
+ i(VAS5) i(VAS6) reference_group
.endc
