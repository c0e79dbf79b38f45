zarva-ladder model: beta and VBE of one npn13G2 at its array current, the helper's beta and node A's residual base current
.include include/array_block.spi

* ONE DEVICE AT ITS ARRAY CURRENT
* Its base follows the array's base line and its collector sits at 0.4 V, where the
* cascodes hold every array collector, so it carries its own array current.
EU bu 0 base_arr 0 1
VUB bu bq 0
VCU cu 0 0.4
XQU cu bq 0 0 npn13G2 Nx=1 selft=0

.control
op
let reference_ua = i(VRSS) * 1e6
let node_a_in_ua = -i(VAVI) * 1e6
let mirror_ratio_error_pct = 100 * (-i(VAVI) / i(VRSS) - 1)
let reference_group_ua = i(VACAS) * 1e6
let residual_base_na = (-i(VAVI) - i(VACAS)) * 1e9
let helper_base_na = i(VAMIR) * 1e9
let cancel_na = -i(VABC) * 1e9
let precharge_na = i(VAPRE) * 1e9
let array_base_na = i(VAB) * 1e9
let beta_helper = i(VHC) / i(VAMIR)
let unit_current_na = -i(VCU) * 1e9
let beta_unit = -i(VCU) / i(VUB)
let vbe_unit_v = v(bq)
let node_a_v = v(nodea)
let base_v = v(base_arr)
let collector_ref_v = v(c_ref)
print reference_ua node_a_in_ua mirror_ratio_error_pct reference_group_ua residual_base_na
print helper_base_na cancel_na precharge_na array_base_na beta_helper
print unit_current_na beta_unit vbe_unit_v node_a_v base_v collector_ref_v
.endc
