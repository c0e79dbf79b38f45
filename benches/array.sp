zarva-ladder array: group currents of the npn array alone, base line driven by its own reference group
.include include/supplies.spi
.include ../cells/vi_opamp.spice
.include ../cells/vi_stage.spice
.include ../cells/vcas_bias.spice
.include ../cells/npn_mirror.spice
.include ../cells/cascodes.spice
.include ../cells/start_bias.spice
.include ../cells/nodea_precharge.spice
.include ../cells/base_cancel.spice
RREF vref_source vref 1k
VRSS vssr 0 0

* ENABLE, PRECHARGE OFF
VEN en_source 0 {vdd}
REN en_source en 1k
VENB enb_source 0 0
RENB enb_source enb 1k
VPRE pre_source 0 0
RPRE pre_source pre 1k
VPREB preb_source 0 {vdd}
RPREB preb_source preb 1k

* REFERENCE, MIRROR AND ARRAY, WIRED AS IN THE CORE
XBIAS vdd 0 ib_opamp ib_replica ib_vcas pbias en preb preb start_bias
XOPA vdd 0 vref s gate ib_opamp en enb vdd vi_opamp
XVI vdd 0 vssr gate s nodea ib_opamp ib_buf ib_helper ib_vcas en enb vi_stage
XVCAS vdd 0 ib_vcas vcas en enb vcas_bias
XMIR vdd 0 vddl nodea base comp ib_helper en enb npn_mirror
XPRE vdd 0 nodea comp ib_replica pre preb nodea_precharge
XBC vdd 0 nodea ib_helper enb base_cancel
XARR base c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4 0 npn_array
XCAS vcas c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4
+ nodea d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4 0 cascodes
XMBUF ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ; the dump buffer's bias input

* DRAINS HELD AT THE OUTPUT LEVEL
* 1.5 V is the lowest IOUT at 2.7 V, where the cascodes have least headroom.
VDRAIN drain_source 0 1.5
RDRAIN drain_source drain 1k
VAB0 drain d_b0 0
VAB1 drain d_b1 0
VAB2 drain d_b2 0
VAB3 drain d_b3 0
VAB4 drain d_b4 0
VAS0 drain d_s0 0
VAS1 drain d_s1 0
VAS2 drain d_s2 0
VAS3 drain d_s3 0
VAS4 drain d_s4 0
VAS5 drain d_s5 0
VAS6 drain d_s6 0

.control
set num_threads=1
op
* B0 to B4, then S0 to S6, as the linearity code orders the controls
compose index start=0 stop=11 step=1
compose controls values i(VAB0) i(VAB1) i(VAB2) i(VAB3) i(VAB4) i(VAS0) i(VAS1) i(VAS2) i(VAS3) i(VAS4) i(VAS5) i(VAS6)
setscale index
wrdata array_controls.txt controls
let iref_ua = i(VRSS) * 1e6
let base_v = v(base)
let collector_ref_v = v(c_ref)
let collector_s3_v = v(c_s3)
print iref_ua base_v collector_ref_v collector_s3_v
.endc
