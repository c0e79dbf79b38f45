* REFERENCE, MIRROR, CANCELLATION AND ARRAY, WIRED AS IN THE CORE
* Node A is split into one ammeter per block that meets there, and the base line
* into the helper's side and the array's side. The twelve group lines end on the
* common node dline through their own ammeters, held by VDLINE at {vd}.
.param vd = {vdd - 0.8}

VDD vdd 0 {vdd}
VDDL vddl 0 {vddl}
VREF vref_source 0 {vref}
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

XBIAS vdd 0 ib_opamp ib_replica ib_vcas pbias en preb preb start_bias
XOPA vdd 0 vref s gate ib_opamp en enb vdd vi_opamp
XVI vdd 0 vssr gate s nodea_vi ib_opamp ib_buf ib_helper ib_vcas en enb vi_stage
XVCAS vdd 0 ib_vcas vcas en enb vcas_bias
XMIR vdd 0 helper_collector nodea_mir base_mir comp ib_helper en enb npn_mirror
XPRE vdd 0 nodea_pre comp ib_replica pre preb nodea_precharge
XBC vdd 0 nodea_bc ib_helper enb base_cancel
XARR base_arr c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4 0 npn_array
XCAS vcas c_ref c_s0 c_s1 c_s2 c_s3 c_s4 c_s5 c_s6 c_b0 c_b1 c_b2 c_b3 c_b4
+ nodea_cas d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_b0 d_b1 d_b2 d_b3 d_b4 0 cascodes
XMBUF ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ; the dump buffer's bias input

* NODE A AND BASE LINE AMMETERS
* Each reads positive for current leaving node A into its block.
VAVI nodea nodea_vi 0
VAMIR nodea nodea_mir 0
VABC nodea nodea_bc 0
VAPRE nodea nodea_pre 0
VACAS nodea nodea_cas 0
VHC vddl helper_collector 0
VAB base_mir base_arr 0

* GROUP LINES
VDLINE dline 0 {vd}
VAB0 dline d_b0 0
VAB1 dline d_b1 0
VAB2 dline d_b2 0
VAB3 dline d_b3 0
VAB4 dline d_b4 0
VAS0 dline d_s0 0
VAS1 dline d_s1 0
VAS2 dline d_s2 0
VAS3 dline d_s3 0
VAS4 dline d_s4 0
VAS5 dline d_s5 0
VAS6 dline d_s6 0
