Crossing runs
=============

``make crossings`` runs each block's shortest bench once, outside CI, at the
corner crossings of the specification's ranges (``benches/crossings.toml``):
ss at -40 C with 3.6 V; ff at 85 C with 2.7 V; typical transistors with
worst-case resistors, capacitors and bipolars at 85 C and 2.7 V; sf and fs at
-40 and 85 C, all at 2.7 V. Every bench simulates the macro's schematic cells
with the extracted npn array, with no mismatch. Each run is recorded below,
failures too; the first run of a commit that later failed is kept.

Whole macro on the 100 us supply ramp
-------------------------------------

``make ramp-100us`` runs the supply ramp bench (the whole macro with the
sequencer co-simulated, PD low, clock and reset valid, VREF ramped with VDD)
with a 100 us ramp at tt, slow and fast, schematic cells with the extracted
array, and prints VDD when READY rises.

Run of 2026-12-25, started on 9469d4a's cells and benches: the three runs
were stopped (SIGSTOP) for the 38 minutes of that commit's clean-clone CI run
and shared the machine with ``make bench-times`` and ``make crossings``
otherwise. READY rose at VDD = 2.620 V at tt (20.6 us before the ramp reached
3.3 V) and at 2.570 V at fast (28.6 us before it reached 3.6 V), above the
monitor's trip (2.43 V on its own 1 ms ramp) and the specification's 2.2 V.
At slow the run printed READY at VDD = 2.683 V (0.61 us before the ramp
reached 2.7 V), but ngspice also printed "Error: time reversal
(5.501058e-05->5.501057828e-05) in Icarus Shim VPI!" 55.0 us into the ramp,
from the co-simulation's time hand-over to Icarus, so signoff voids that run
and the make target ends with exit 2 (``ramp_100us_slow`` in
``signoff/pending``). The slow run was not run again. The tt and fast runs
took about 54 and 44 minutes of CPU.

A first run, on 2d143ba with the bench's default time-out of 30 minutes,
was stopped after 25 minutes, before any figure, because the time-out would
have ended it; the supply ramp bench has had a 180-minute time-out since.

Run of 2026-12-25 at commit dfb388a (failed)
--------------------------------------------

The first crossing run with the VREF-free supply monitor, bias ready, the
start bias's trickle, the VCAS replica from reference units, the quarter
base-current replica and the monitor's off-state pull-downs. The runner wrote
"dfb388a with uncommitted changes": the uncommitted change was the document
``doc/bench_times.rst`` alone, and the cells and benches are those of 9469d4a,
whose clean-clone CI run signed off both configurations. The three ngspice
runs of ``make ramp-100us``, and at its start ``make bench-times``, shared the
machine. 55 of the
56 runs printed their figures. The power-down bench stopped at sf, -40 C,
2.7 V with "timestep too small" at the monitor's divider top 4.9 us into its
VDD ramp, so ``pd_current`` has no figure there; that run's folder, run
again with ``trtol=1`` (the tolerance of the start-up and rail-order benches),
reads 1.110 nA from VDD and 0.494 nA from VDDL. The bench is not changed
(``crossing_pd_sf_cold`` in ``signoff/pending``). Every other row is met at
every crossing: wake 1.332 to 1.625 us (worst fs, 85 C), unary at most 0.211 %,
step at most 27.1 ns, the loops' phase margins at least 56.1, 51.0 and
110.7 degrees, and the monitor's trip 2.418 to 2.451 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
   * - vi_loop
     - ss_cold_high
     - iref_ua=2.939, mirror_error_pct=0.0057307, pm_deg=63.961, ugf_hz=1.0977e+07, dc_gain_db=93.572, pm_boost_deg=76.781, ugf_boost_hz=2.7349e+07, opamp_out_max_v=3.6
   * - vi_loop
     - ff_hot_low
     - iref_ua=3.5182, mirror_error_pct=0.0074791, pm_deg=56.124, ugf_hz=9.8068e+06, dc_gain_db=91.414, pm_boost_deg=62.256, ugf_boost_hz=1.9964e+07, opamp_out_max_v=2.7
   * - vi_loop
     - tt_passives_wcs_hot_low
     - iref_ua=2.8788, mirror_error_pct=0.006147, pm_deg=62.115, ugf_hz=6.8814e+06, dc_gain_db=91.897, pm_boost_deg=70.237, ugf_boost_hz=1.4237e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_cold
     - iref_ua=3.2327, mirror_error_pct=0.0031919, pm_deg=59.091, ugf_hz=1.1853e+07, dc_gain_db=92.666, pm_boost_deg=68.727, ugf_boost_hz=2.4141e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_hot
     - iref_ua=3.1665, mirror_error_pct=0.0067531, pm_deg=59.044, ugf_hz=8.0955e+06, dc_gain_db=91.832, pm_boost_deg=66.192, ugf_boost_hz=1.6583e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_cold
     - iref_ua=3.2326, mirror_error_pct=0.0028828, pm_deg=59.765, ugf_hz=1.1624e+07, dc_gain_db=92.424, pm_boost_deg=69.349, ugf_boost_hz=2.3444e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_hot
     - iref_ua=3.1665, mirror_error_pct=0.0061932, pm_deg=59.657, ugf_hz=7.9588e+06, dc_gain_db=91.597, pm_boost_deg=66.762, ugf_boost_hz=1.6181e+07, opamp_out_max_v=2.7
   * - mirror_loop
     - ss_cold_high
     - ugf_hz=3.4946e+06, phase_deg=-122.58, pm_deg=57.417, dc_gain_db=72.34
   * - mirror_loop
     - ff_hot_low
     - ugf_hz=3.1584e+06, phase_deg=-129.04, pm_deg=50.962, dc_gain_db=71.686
   * - mirror_loop
     - tt_passives_wcs_hot_low
     - ugf_hz=2.1328e+06, phase_deg=-127.19, pm_deg=52.81, dc_gain_db=67.32
   * - mirror_loop
     - sf_cold
     - ugf_hz=4.2036e+06, phase_deg=-123.42, pm_deg=56.581, dc_gain_db=74.075
   * - mirror_loop
     - sf_hot
     - ugf_hz=2.5715e+06, phase_deg=-128.25, pm_deg=51.75, dc_gain_db=69.675
   * - mirror_loop
     - fs_cold
     - ugf_hz=4.2119e+06, phase_deg=-123.23, pm_deg=56.773, dc_gain_db=74.073
   * - mirror_loop
     - fs_hot
     - ugf_hz=2.5747e+06, phase_deg=-128.11, pm_deg=51.891, dc_gain_db=69.676
   * - dump_loop
     - ss_cold_high
     - dc_gain_db=69.368..71.525, pm_deg=124.4..132.13
   * - dump_loop
     - ff_hot_low
     - dc_gain_db=-19.806..72.442, pm_deg=110.66..117.01
   * - dump_loop
     - tt_passives_wcs_hot_low
     - dc_gain_db=-18.251..69.522, pm_deg=113.65..120.36
   * - dump_loop
     - sf_cold
     - dc_gain_db=62.381..72.66, pm_deg=121.23..127.28
   * - dump_loop
     - sf_hot
     - dc_gain_db=-18.411..70.69, pm_deg=111.57..117.98
   * - dump_loop
     - fs_cold
     - dc_gain_db=65.741..72.879, pm_deg=121.95..128.54
   * - dump_loop
     - fs_hot
     - dc_gain_db=-20.508..70.916, pm_deg=112.01..118.69
   * - unary
     - ss_cold_high
     - unary_error_max_pct=0.020496, mirror_ratio_error_pct=0.020913, helper_vcb_v=-0.40964, helper_ib_na=0.57098, replica_vcb_v=0.63619, replica_vce_v=1.4305, iref_ua=2.9388, iout_ua=20.576
   * - unary
     - ff_hot_low
     - unary_error_max_pct=0.10101, mirror_ratio_error_pct=0.018684, helper_vcb_v=0.21719, helper_ib_na=-2.7112, replica_vcb_v=0.3117, replica_vce_v=0.94037, iref_ua=3.5179, iout_ua=24.65
   * - unary
     - tt_passives_wcs_hot_low
     - unary_error_max_pct=0.21085, mirror_ratio_error_pct=0.019234, helper_vcb_v=-0.044237, helper_ib_na=-5.3593, replica_vcb_v=0.40923, replica_vce_v=1.0483, iref_ua=2.8786, iout_ua=20.193
   * - unary
     - sf_cold
     - unary_error_max_pct=0.0042174, mirror_ratio_error_pct=0.012656, helper_vcb_v=-0.40114, helper_ib_na=0.54021, replica_vcb_v=0.5434, replica_vce_v=1.3329, iref_ua=3.2325, iout_ua=22.627
   * - unary
     - sf_hot
     - unary_error_max_pct=0.14294, mirror_ratio_error_pct=0.018919, helper_vcb_v=-0.030905, helper_ib_na=-3.7578, replica_vcb_v=0.3608, replica_vce_v=0.99334, iref_ua=3.1663, iout_ua=22.196
   * - unary
     - fs_cold
     - unary_error_max_pct=0.044213, mirror_ratio_error_pct=0.012056, helper_vcb_v=-0.40122, helper_ib_na=1.7886, replica_vcb_v=0.59268, replica_vce_v=1.3822, iref_ua=3.2325, iout_ua=22.618
   * - unary
     - fs_hot
     - unary_error_max_pct=0.12957, mirror_ratio_error_pct=0.018103, helper_vcb_v=-0.031003, helper_ib_na=-3.3858, replica_vcb_v=0.41051, replica_vce_v=1.0431, iref_ua=3.1663, iout_ua=22.193
   * - step
     - ss_cold_high
     - before=1.1663e-05, late=1.1754e-05, last_out=1.214e-07, settle_ns=20.899, step_na=91.695, final_drift_na=-0.014857, lsb_na=91.839
   * - step
     - ff_hot_low
     - before=1.3973e-05, late=1.4083e-05, last_out=1.2436e-07, settle_ns=23.855, step_na=110.04, final_drift_na=0.02922, lsb_na=109.93
   * - step
     - tt_passives_wcs_hot_low
     - before=1.1446e-05, late=1.1535e-05, last_out=1.2763e-07, settle_ns=27.129, step_na=89.907, final_drift_na=0.18692, lsb_na=89.956
   * - step
     - sf_cold
     - before=1.2826e-05, late=1.2927e-05, last_out=1.1862e-07, settle_ns=18.119, step_na=100.91, final_drift_na=-0.0090912, lsb_na=101.02
   * - step
     - sf_hot
     - before=1.2581e-05, late=1.268e-05, last_out=1.2613e-07, settle_ns=25.629, step_na=99.069, final_drift_na=0.29876, lsb_na=98.947
   * - step
     - fs_cold
     - before=1.2821e-05, late=1.2922e-05, last_out=1.2018e-07, settle_ns=19.683, step_na=100.86, final_drift_na=-0.028173, lsb_na=101.02
   * - step
     - fs_hot
     - before=1.258e-05, late=1.2678e-05, last_out=1.2642e-07, settle_ns=25.92, step_na=99.042, final_drift_na=0.50241, lsb_na=98.946
   * - wake
     - ss_cold_high
     - en_edge=9.2608e-06, pre_end=9.5107e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0359e-05, iref_error_load=1.5682e-07, nodea_error_load=0.00030325, base_error_load=0.00023866, iref_1pct=9.9359e-06, iref_03pct=9.9454e-06, nodea_10mv=9.7744e-06, base_1mv=1.0057e-05, en_us=0.24828, iref_1pct_us=0.9234, iref_03pct_us=0.93286, nodea_10mv_us=0.76185, base_1mv_us=1.0447, load_us=1.2483, settle_us=1.3461, nodea_at_pre=1.3757, base_at_pre=0.54891, pre_end_us=0.4982, nodea_pre_end_mv=-113.92, base_pre_end_mv=-118.79, nodea_at_load=1.4893, base_at_load=0.66746, gate_at_load=2.9741, nodea_load_mv=-0.30331, base_load_mv=-0.2387, cancel_gate_load_mv=9.412 and 12 more
   * - wake
     - ff_hot_low
     - en_edge=9.2608e-06, pre_end=9.5111e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.043e-05, iref_error_load=8.8002e-08, nodea_error_load=2.5042e-05, base_error_load=9.9502e-06, iref_1pct=9.9381e-06, iref_03pct=9.9685e-06, nodea_10mv=9.8276e-06, base_1mv=1.0004e-05, base_01mv=1.0199e-05, en_us=0.24827, iref_1pct_us=0.92557, iref_03pct_us=0.956, nodea_10mv_us=0.81508, base_1mv_us=0.99156, base_01mv_us=1.1868, load_us=1.2483, settle_us=1.4174, nodea_at_pre=0.97706, base_at_pre=0.31728, pre_end_us=0.49858, nodea_pre_end_mv=-125.74, base_pre_end_mv=-113.42, nodea_at_load=1.1028, base_at_load=0.43069, gate_at_load=2.3891, nodea_load_mv=-0.025227 and 14 more
   * - wake
     - tt_passives_wcs_hot_low
     - en_edge=9.2608e-06, pre_end=9.5107e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0455e-05, iref_error_load=9.2849e-07, nodea_error_load=0.0020166, base_error_load=0.00094792, iref_1pct=9.9541e-06, iref_03pct=9.9651e-06, nodea_10mv=9.9479e-06, base_1mv=1.0192e-05, en_us=0.24828, iref_1pct_us=0.94161, iref_03pct_us=0.95265, nodea_10mv_us=0.9354, base_1mv_us=1.1793, load_us=1.2483, settle_us=1.4426, nodea_at_pre=0.90945, base_at_pre=0.2112, pre_end_us=0.49819, nodea_pre_end_mv=-214.77, base_pre_end_mv=-230.1, nodea_at_load=1.1222, base_at_load=0.44036, gate_at_load=2.2935, nodea_load_mv=-2.0162, base_load_mv=-0.94794, cancel_gate_load_mv=2.3675 and 12 more
   * - wake
     - sf_cold
     - en_edge=9.2608e-06, pre_end=9.5111e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0344e-05, iref_error_load=1.7346e-07, nodea_error_load=0.00023745, base_error_load=0.00018973, iref_1pct=9.9304e-06, iref_03pct=9.9404e-06, nodea_10mv=9.769e-06, base_1mv=1.003e-05, en_us=0.24828, iref_1pct_us=0.91794, iref_03pct_us=0.92791, nodea_10mv_us=0.75645, base_1mv_us=1.0171, load_us=1.2483, settle_us=1.3319, nodea_at_pre=1.3273, base_at_pre=0.50412, pre_end_us=0.49857, nodea_pre_end_mv=-153.87, base_pre_end_mv=-159.4, nodea_at_load=1.4809, base_at_load=0.66332, gate_at_load=2.1748, nodea_load_mv=-0.23709, base_load_mv=-0.18969, cancel_gate_load_mv=16.679 and 12 more
   * - wake
     - sf_hot
     - en_edge=9.2608e-06, pre_end=9.5109e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0427e-05, iref_error_load=3.4262e-07, nodea_error_load=0.00020993, base_error_load=2.722e-05, iref_1pct=9.9467e-06, iref_03pct=9.9547e-06, nodea_10mv=9.8325e-06, base_1mv=1.0176e-05, base_01mv=1.0251e-05, en_us=0.24828, iref_1pct_us=0.93422, iref_03pct_us=0.9422, nodea_10mv_us=0.82002, base_1mv_us=1.1633, base_01mv_us=1.2386, load_us=1.2483, settle_us=1.4149, nodea_at_pre=0.93734, base_at_pre=0.25994, pre_end_us=0.49843, nodea_pre_end_mv=-173.55, base_pre_end_mv=-174.78, nodea_at_load=1.1111, base_at_load=0.43469, gate_at_load=2.3431, nodea_load_mv=0.21019 and 14 more
   * - wake
     - fs_cold
     - en_edge=9.2608e-06, pre_end=9.5106e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0529e-05, iref_error_load=2.0596e-07, nodea_error_load=0.00029168, base_error_load=0.00022836, iref_1pct=9.9307e-06, iref_03pct=9.9399e-06, nodea_10mv=9.7818e-06, base_1mv=1.0048e-05, en_us=0.24828, iref_1pct_us=0.91817, iref_03pct_us=0.92739, nodea_10mv_us=0.76929, base_1mv_us=1.0356, load_us=1.2483, settle_us=1.5169, nodea_at_pre=1.3259, base_at_pre=0.50197, pre_end_us=0.49814, nodea_pre_end_mv=-155.31, base_pre_end_mv=-161.54, nodea_at_load=1.4809, base_at_load=0.66328, gate_at_load=2.1246, nodea_load_mv=-0.29197, base_load_mv=-0.22838, cancel_gate_load_mv=15.655 and 12 more
   * - wake
     - fs_hot
     - en_edge=9.2608e-06, pre_end=9.5109e-06, boost_end=9.8858e-06, load_edge=1.0261e-05, out_1lsb=1.0637e-05, iref_error_load=1.3683e-07, nodea_error_load=6.6478e-05, base_error_load=0.00017901, iref_1pct=9.947e-06, iref_03pct=9.9554e-06, nodea_10mv=9.844e-06, base_1mv=1.0187e-05, en_us=0.24828, iref_1pct_us=0.93447, iref_03pct_us=0.94287, nodea_10mv_us=0.83154, base_1mv_us=1.1749, load_us=1.2483, settle_us=1.6247, nodea_at_pre=0.93432, base_at_pre=0.25704, pre_end_us=0.49837, nodea_pre_end_mv=-176.67, base_pre_end_mv=-177.67, nodea_at_load=1.1111, base_at_load=0.43454, gate_at_load=2.2936, nodea_load_mv=0.066601, base_load_mv=-0.17898, cancel_gate_load_mv=3.4545 and 12 more
   * - pd
     - ss_cold_high
     - ivdd=-1.1892e-09, ivddl=-9.6455e-11, ivdd_na=1.1892, ivddl_na=0.096455, collector_max_v=0.00016112
   * - pd
     - ff_hot_low
     - ivdd=-5.3574e-09, ivddl=-1.1696e-07, ivdd_na=5.3574, ivddl_na=116.96, collector_max_v=0.00090502
   * - pd
     - tt_passives_wcs_hot_low
     - ivdd=-2.8988e-09, ivddl=-1.5827e-08, ivdd_na=2.8988, ivddl_na=15.827, collector_max_v=0.00020228
   * - pd
     - sf_cold
     - ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.89365e-06, timestep = 6.25e-19: trouble with node "xdut.xcore.xmon.top", tran simulation(s) aborted and 1 more; see build/crossings/runs/spec/pd/sf_cold/run.log
   * - pd
     - sf_hot
     - ivdd=-3.0194e-09, ivddl=-2.8443e-08, ivdd_na=3.0194, ivddl_na=28.443, collector_max_v=0.00016776
   * - pd
     - fs_cold
     - ivdd=-1.1112e-09, ivddl=-3.7765e-10, ivdd_na=1.1112, ivddl_na=0.37765, collector_max_v=0.00016527
   * - pd
     - fs_hot
     - ivdd=-2.9265e-09, ivddl=-1.6134e-08, ivdd_na=2.9265, ivddl_na=16.134, collector_max_v=0.00042686
   * - vdd_monitor
     - ss_cold_high
     - t_up=0.00067911, t_down=0.0014111, t_trip_up=0.00067209, t_trip_down=0.0014111, vdd_trip_up=2.4195, vdd_trip_down=2.3001, vdd_up=2.4448, vdd_down=2.3001, ivdd_valid=-1.3015e-06, ivddl_valid=-2.6303e-12, filter_us=7.0149, ivdd_ua=1.3015, ivddl_na=0.0026303
   * - vdd_monitor
     - ff_hot_low
     - t_up=0.00089874, t_down=0.0011843, t_trip_up=0.00089609, t_trip_down=0.0011843, vdd_trip_up=2.4194, vdd_trip_down=2.3374, vdd_up=2.4266, vdd_down=2.3374, ivdd_valid=-2.1985e-06, ivddl_valid=-1.4386e-09, filter_us=2.654, ivdd_ua=2.1985, ivddl_na=1.4386
   * - vdd_monitor
     - tt_passives_wcs_hot_low
     - t_up=0.00090763, t_down=0.0011837, t_trip_up=0.00090228, t_trip_down=0.0011837, vdd_trip_up=2.4362, vdd_trip_down=2.339, vdd_up=2.4506, vdd_down=2.339, ivdd_valid=-1.3174e-06, ivddl_valid=-2.4254e-10, filter_us=5.3462, ivdd_ua=1.3174, ivddl_na=0.24254
   * - vdd_monitor
     - sf_cold
     - t_up=0.00089662, t_down=0.001197, t_trip_up=0.0008914, t_trip_down=0.001197, vdd_trip_up=2.4068, vdd_trip_down=2.3031, vdd_up=2.4209, vdd_down=2.3031, ivdd_valid=-1.058e-06, ivddl_valid=-1.4766e-11, filter_us=5.2235, ivdd_ua=1.058, ivddl_na=0.014766
   * - vdd_monitor
     - sf_hot
     - t_up=0.00090146, t_down=0.0011864, t_trip_up=0.0008974, t_trip_down=0.0011864, vdd_trip_up=2.423, vdd_trip_down=2.3317, vdd_up=2.4339, vdd_down=2.3317, ivdd_valid=-1.6466e-06, ivddl_valid=-9.9053e-11, filter_us=4.0586, ivdd_ua=1.6466, ivddl_na=0.099053
   * - vdd_monitor
     - fs_cold
     - t_up=0.00089545, t_down=0.0011967, t_trip_up=0.0008906, t_trip_down=0.0011967, vdd_trip_up=2.4046, vdd_trip_down=2.304, vdd_up=2.4177, vdd_down=2.304, ivdd_valid=-1.0612e-06, ivddl_valid=-6.0312e-12, filter_us=4.8482, ivdd_ua=1.0612, ivddl_na=0.0060312
   * - vdd_monitor
     - fs_hot
     - t_up=0.00090069, t_down=0.0011858, t_trip_up=0.00089692, t_trip_down=0.0011858, vdd_trip_up=2.4217, vdd_trip_down=2.3335, vdd_up=2.4319, vdd_down=2.3335, ivdd_valid=-1.6503e-06, ivddl_valid=-5.2446e-10, filter_us=3.7681, ivdd_ua=1.6503, ivddl_na=0.52446

Runs that printed no figures: none.

Rows, each at its worst crossing:

- row unary, met on the schematic: 0.2108478 % (at most 1) at tt_passives_wcs_hot_low; 7 values from 0.0042174 to 0.21085
- row wake, met on the schematic: 1.62473 us (at most 2) at fs_hot; 7 values from 1.3319 to 1.6247
- row step, met on the schematic: 27.1292 ns (at most 100) at tt_passives_wcs_hot_low; 7 values from 18.119 to 27.129
- row pd_current, not measured: 1 of 7 runs gave no value: at sf_cold, ngspice: doAnalyses: TRAN:  Timestep too small; time = 4.89365e-06, timestep = 6.25e-19: trouble with node "xdut.xcore.xmon.top", tran simulation(s) aborted and 1 more; see build/crossings/runs/spec/pd/sf_cold/run.log
- row vi_loop_pm, met on the schematic: 56.12439 deg (at least 45) at ff_hot_low; 7 values from 56.124 to 63.961
- row mirror_loop_pm, met on the schematic: 50.9618 deg (at least 45) at ff_hot_low; 7 values from 50.962 to 57.417
- row dump_loop_pm, met on the schematic: 110.6638 deg (at least 45) at ff_hot_low; 17 values from 110.66 to 132.13
- row vdd_monitor_trip, met on the schematic: 2.450597 V (at least 2.2, at most 2.65) at tt_passives_wcs_hot_low; 7 values from 2.4177 to 2.4506

Run of 2026-12-24 at commit ebccdb8 (failed)
--------------------------------------------

The power-down bench stopped at ss, -40 C, 3.6 V with "timestep too small"
at the beta helper 51 ns into its supply ramp (row ``pd_current`` not
measured there). The other rows were met, each at its worst crossing: unary
0.1377 % (tt with worst-case passives, 85 C), wake 1.6452 us (fs, 85 C), step
25.024 ns (tt with worst-case passives, 85 C), vi_loop_pm 65.0 deg, mirror_loop_pm
53.26 deg and dump_loop_pm 110.63 deg (ff, 85 C), vdd_monitor_trip 2.5855 V
(fs, -40 C). This run's table was not kept; the figures are from its log.

Run of 2026-12-24 at commit 7a07bcd (failed)
--------------------------------------------

The runner wrote "ebccdb8 with uncommitted changes": the run started before
those changes were committed as 7a07bcd, which adds the enable shifter's
capacitor from its input node to VDD, PLUS terminal on that node. The power-down
bench now ran at ss, -40 C, 3.6 V, where the run before it stopped with
"timestep too small" 51 ns into the supply ramp (the row ``pd_slow_high_supply``
keeps that case). The operating point of the whole core failed at sf, -40 C in
``mirror_loop`` and ``dump_loop`` (the latter hit its 30-minute time-out);
see the design notes, "Enable raised during a fast supply ramp". Rows:

- row unary, met on the schematic: 0.1376996 % (at most 1) at tt_passives_wcs_hot_low; 7 values from 0.061635 to 0.1377
- row wake, met on the schematic: 1.65893 us (at most 2) at tt_passives_wcs_hot_low; 7 values from 1.393 to 1.6589
- row step, met on the schematic: 25.0234 ns (at most 100) at tt_passives_wcs_hot_low; 7 values from 17.77 to 25.023
- row pd_current, met on the schematic: 5.038232 nA (at most 50) at ff_hot_low; 7 values from 1.117 to 5.0382
- row vi_loop_pm, met on the schematic: 64.99944 deg (at least 45) at ff_hot_low; 7 values from 64.999 to 80.109
- row mirror_loop_pm, not measured: 1 of 7 runs gave no value: at sf_cold, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/runs/spec/mirror_loop/sf_cold/run.log
- row dump_loop_pm, not measured: 1 of 7 runs gave no value: at sf_cold, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/crossings/runs/spec/dump_loop/sf_cold/run.log
- row vdd_monitor_trip, met on the schematic: 2.585455 V (at least 2.2, at most 2.65) at fs_cold; 7 values from 2.4289 to 2.5855

Run of 2026-12-24 at commit 0afc870
-----------------------------------

With the capacitor's PLUS terminal on VDD. Every run printed its figures and
every row is met. Wake at code 200 takes 1.393 to 1.659 us: the
specification's 2 us row is met at every crossing, but the plan's phase budget
of 1.6 us is exceeded at tt with worst-case passives at 85 C (1.659 us) and at
fs at 85 C (1.645 us); ``signoff/pending`` lists it. Raw table as the runner
wrote it:


.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
   * - vi_loop
     - ss_cold_high
     - iref_ua=2.939, mirror_error_pct=0.0057307, dc_gain_db=92.655, pm_deg=80.109, ugf_hz=2.7357e+07, opamp_out_max_v=3.6
   * - vi_loop
     - ff_hot_low
     - iref_ua=3.5181, mirror_error_pct=0.0074791, dc_gain_db=89.807, pm_deg=64.999, ugf_hz=2.0038e+07, opamp_out_max_v=2.7
   * - vi_loop
     - tt_passives_wcs_hot_low
     - iref_ua=2.8787, mirror_error_pct=0.006147, dc_gain_db=90.28, pm_deg=72.429, ugf_hz=1.4249e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_cold
     - iref_ua=3.2327, mirror_error_pct=0.0031919, dc_gain_db=91.41, pm_deg=71.778, ugf_hz=2.4134e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_hot
     - iref_ua=3.1665, mirror_error_pct=0.0067532, dc_gain_db=90.128, pm_deg=68.59, ugf_hz=1.6609e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_cold
     - iref_ua=3.2326, mirror_error_pct=0.0028828, dc_gain_db=91.248, pm_deg=72.418, ugf_hz=2.3505e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_hot
     - iref_ua=3.1665, mirror_error_pct=0.0061932, dc_gain_db=89.977, pm_deg=69.177, ugf_hz=1.6239e+07, opamp_out_max_v=2.7
   * - mirror_loop
     - ss_cold_high
     - ugf_hz=3.7154e+06, phase_deg=-120.12, pm_deg=59.88, dc_gain_db=72.336
   * - mirror_loop
     - ff_hot_low
     - ugf_hz=3.3384e+06, phase_deg=-126.74, pm_deg=53.259, dc_gain_db=71.656
   * - mirror_loop
     - tt_passives_wcs_hot_low
     - ugf_hz=2.2588e+06, phase_deg=-124.6, pm_deg=55.4, dc_gain_db=67.135
   * - mirror_loop
     - sf_cold
     - ugf_hz=4.4482e+06, phase_deg=-121.34, pm_deg=58.663, dc_gain_db=74.083
   * - mirror_loop
     - sf_hot
     - ugf_hz=2.7228e+06, phase_deg=-125.79, pm_deg=54.207, dc_gain_db=69.596
   * - mirror_loop
     - fs_cold
     - ugf_hz=4.4538e+06, phase_deg=-121.13, pm_deg=58.87, dc_gain_db=74.08
   * - mirror_loop
     - fs_hot
     - ugf_hz=2.7246e+06, phase_deg=-125.65, pm_deg=54.348, dc_gain_db=69.598
   * - dump_loop
     - ss_cold_high
     - dc_gain_db=69.367..71.525, pm_deg=124.38..132.09
   * - dump_loop
     - ff_hot_low
     - dc_gain_db=-19.806..72.442, pm_deg=110.63..119.5
   * - dump_loop
     - tt_passives_wcs_hot_low
     - dc_gain_db=-18.254..69.522, pm_deg=113.57..122.41
   * - dump_loop
     - sf_cold
     - dc_gain_db=62.385..72.66, pm_deg=121.15..129.41
   * - dump_loop
     - sf_hot
     - dc_gain_db=-18.411..70.69, pm_deg=111.55..119.71
   * - dump_loop
     - fs_cold
     - dc_gain_db=65.746..72.879, pm_deg=121.88..131.26
   * - dump_loop
     - fs_hot
     - dc_gain_db=-20.509..70.916, pm_deg=112..121.18
   * - unary
     - ss_cold_high
     - unary_error_max_pct=0.12274, mirror_ratio_error_pct=0.0049523, helper_vcb_v=-0.41567, helper_ib_na=4.1697, replica_vcb_v=0.64049, replica_vce_v=1.4695, iref_ua=2.9388, iout_ua=20.547
   * - unary
     - ff_hot_low
     - unary_error_max_pct=0.061635, mirror_ratio_error_pct=0.0083325, helper_vcb_v=0.2079, helper_ib_na=-1.7404, replica_vcb_v=0.32323, replica_vce_v=1.0062, iref_ua=3.5179, iout_ua=24.64
   * - unary
     - tt_passives_wcs_hot_low
     - unary_error_max_pct=0.1377, mirror_ratio_error_pct=0.0067989, helper_vcb_v=-0.053546, helper_ib_na=-3.6562, replica_vcb_v=0.42172, replica_vce_v=1.1152, iref_ua=2.8786, iout_ua=20.178
   * - unary
     - sf_cold
     - unary_error_max_pct=0.083613, mirror_ratio_error_pct=0.0022133, helper_vcb_v=-0.40715, helper_ib_na=2.7788, replica_vcb_v=0.54813, replica_vce_v=1.3723, iref_ua=3.2325, iout_ua=22.609
   * - unary
     - sf_hot
     - unary_error_max_pct=0.091126, mirror_ratio_error_pct=0.0075129, helper_vcb_v=-0.040215, helper_ib_na=-2.5256, replica_vcb_v=0.37291, replica_vce_v=1.0598, iref_ua=3.1663, iout_ua=22.184
   * - unary
     - fs_cold
     - unary_error_max_pct=0.13458, mirror_ratio_error_pct=0.0018881, helper_vcb_v=-0.40724, helper_ib_na=4.4001, replica_vcb_v=0.59665, replica_vce_v=1.4209, iref_ua=3.2325, iout_ua=22.597
   * - unary
     - fs_hot
     - unary_error_max_pct=0.073421, mirror_ratio_error_pct=0.0069703, helper_vcb_v=-0.040324, helper_ib_na=-1.9991, replica_vcb_v=0.42231, replica_vce_v=1.1093, iref_ua=3.1663, iout_ua=22.18
   * - step
     - ss_cold_high
     - before=1.165e-05, late=1.1742e-05, last_out=1.206e-07, settle_ns=20.096, step_na=91.597, final_drift_na=-0.062575
   * - step
     - ff_hot_low
     - before=1.397e-05, late=1.4081e-05, last_out=1.249e-07, settle_ns=24.401, step_na=110.04, final_drift_na=-0.47697
   * - step
     - tt_passives_wcs_hot_low
     - before=1.144e-05, late=1.1529e-05, last_out=1.2552e-07, settle_ns=25.024, step_na=89.998, final_drift_na=1.1481
   * - step
     - sf_cold
     - before=1.2819e-05, late=1.292e-05, last_out=1.1827e-07, settle_ns=17.77, step_na=100.85, final_drift_na=-0.044913
   * - step
     - sf_hot
     - before=1.2578e-05, late=1.2676e-05, last_out=1.2535e-07, settle_ns=24.853, step_na=99.262, final_drift_na=0.60234
   * - step
     - fs_cold
     - before=1.2812e-05, late=1.2913e-05, last_out=1.197e-07, settle_ns=19.203, step_na=100.78, final_drift_na=-0.098509
   * - step
     - fs_hot
     - before=1.2576e-05, late=1.2674e-05, last_out=1.2525e-07, settle_ns=24.755, step_na=99.345, final_drift_na=1.1353
   * - wake
     - ss_cold_high
     - en_edge=9.2608e-06, pre_end=9.5107e-06, load_edge=1.0261e-05, out_1lsb=1.0406e-05, iref_error_load=8.2734e-09, nodea_error_load=3.779e-05, base_error_load=3.1599e-05, iref_1pct=9.4779e-06, iref_03pct=9.4889e-06, nodea_10mv=9.8065e-06, base_01mv=1.016e-05, en_us=0.24828, iref_1pct_us=0.46539, iref_03pct_us=0.47644, nodea_10mv_us=0.79398, base_01mv_us=1.1479, load_us=1.2483, settle_us=1.393, nodea_at_pre=1.3888, base_at_pre=0.56388, pre_end_us=0.49815, nodea_pre_end_mv=-106.89, base_pre_end_mv=-103.8, nodea_at_load=1.4956, base_at_load=0.66764, gate_at_load=2.9596, nodea_load_mv=-0.03754, base_load_mv=-0.03162, cancel_gate_load_mv=0.10503, iout_final_ua=18.346 and 4 more
   * - wake
     - ff_hot_low
     - en_edge=9.2608e-06, pre_end=9.5111e-06, load_edge=1.0261e-05, out_1lsb=1.0594e-05, iref_error_load=4.2142e-09, nodea_error_load=1.8315e-05, base_error_load=1.5421e-05, iref_1pct=9.466e-06, iref_03pct=9.5099e-06, nodea_10mv=9.748e-06, base_01mv=1.0069e-05, en_us=0.24827, iref_1pct_us=0.4535, iref_03pct_us=0.49744, nodea_10mv_us=0.7355, base_01mv_us=1.057, load_us=1.2483, settle_us=1.582, nodea_at_pre=1.0035, base_at_pre=0.3192, pre_end_us=0.49858, nodea_pre_end_mv=-108.63, base_pre_end_mv=-111.49, nodea_at_load=1.1121, base_at_load=0.43068, gate_at_load=2.3771, nodea_load_mv=-0.018488, base_load_mv=-0.015387, cancel_gate_load_mv=0.36494, iout_final_ua=22 and 4 more
   * - wake
     - tt_passives_wcs_hot_low
     - en_edge=9.2608e-06, pre_end=9.5106e-06, load_edge=1.0261e-05, out_1lsb=1.0671e-05, iref_error_load=3.5413e-08, nodea_error_load=0.0011832, base_error_load=0.00060005, iref_1pct=9.5357e-06, iref_03pct=9.5849e-06, nodea_10mv=9.9659e-06, en_us=0.24828, iref_1pct_us=0.52322, iref_03pct_us=0.57238, nodea_10mv_us=0.95344, load_us=1.2483, settle_us=1.6589, nodea_at_pre=0.92871, base_at_pre=0.233, pre_end_us=0.49812, nodea_pre_end_mv=-204.83, base_pre_end_mv=-208.3, nodea_at_load=1.1324, base_at_load=0.4407, gate_at_load=2.2783, nodea_load_mv=-1.1831, base_load_mv=-0.60001, cancel_gate_load_mv=-0.025104, iout_final_ua=18.016, iref_final_ua=2.8786, nodea_final_v=1.1335 and 2 more
   * - wake
     - sf_cold
     - en_edge=9.2608e-06, pre_end=9.5107e-06, load_edge=1.0261e-05, out_1lsb=1.0499e-05, iref_error_load=7.0772e-09, nodea_error_load=2.3262e-05, base_error_load=2.0769e-05, iref_1pct=9.5027e-06, iref_03pct=9.5456e-06, nodea_10mv=9.7714e-06, base_01mv=1.0117e-05, en_us=0.24828, iref_1pct_us=0.49024, iref_03pct_us=0.53306, nodea_10mv_us=0.75886, base_01mv_us=1.1041, load_us=1.2483, settle_us=1.4867, nodea_at_pre=1.3464, base_at_pre=0.52648, pre_end_us=0.49819, nodea_pre_end_mv=-140.74, base_pre_end_mv=-137.02, nodea_at_load=1.4871, base_at_load=0.66348, gate_at_load=2.1531, nodea_load_mv=-0.023264, base_load_mv=-0.020783, cancel_gate_load_mv=1.2057, iout_final_ua=20.187 and 4 more
   * - wake
     - sf_hot
     - en_edge=9.2608e-06, pre_end=9.5107e-06, load_edge=1.0261e-05, out_1lsb=1.0606e-05, iref_error_load=2.878e-08, nodea_error_load=0.00010917, base_error_load=1.3937e-05, iref_1pct=9.4996e-06, iref_03pct=9.5469e-06, nodea_10mv=9.856e-06, base_01mv=1.0234e-05, en_us=0.24828, iref_1pct_us=0.48709, iref_03pct_us=0.53443, nodea_10mv_us=0.84347, base_01mv_us=1.2211, load_us=1.2483, settle_us=1.5937, nodea_at_pre=0.9581, base_at_pre=0.27851, pre_end_us=0.49818, nodea_pre_end_mv=-162.11, base_pre_end_mv=-156.21, nodea_at_load=1.1203, base_at_load=0.43473, gate_at_load=2.3272, nodea_load_mv=0.10938, base_load_mv=0.013955, cancel_gate_load_mv=0.060406, iout_final_ua=19.808 and 4 more
   * - wake
     - fs_cold
     - en_edge=9.2608e-06, pre_end=9.5111e-06, load_edge=1.0261e-05, out_1lsb=1.0545e-05, iref_error_load=7.9379e-09, nodea_error_load=2.7902e-05, base_error_load=2.4744e-05, iref_1pct=9.5104e-06, iref_03pct=9.5601e-06, nodea_10mv=9.7766e-06, base_01mv=1.0129e-05, en_us=0.24828, iref_1pct_us=0.49795, iref_03pct_us=0.54759, nodea_10mv_us=0.7641, base_01mv_us=1.1163, load_us=1.2483, settle_us=1.5322, nodea_at_pre=1.3447, base_at_pre=0.52516, pre_end_us=0.49857, nodea_pre_end_mv=-142.53, base_pre_end_mv=-138.34, nodea_at_load=1.4872, base_at_load=0.66347, gate_at_load=2.1049, nodea_load_mv=-0.028173, base_load_mv=-0.024791, cancel_gate_load_mv=1.5288, iout_final_ua=20.176 and 4 more
   * - wake
     - fs_hot
     - en_edge=9.2608e-06, pre_end=9.5111e-06, load_edge=1.0261e-05, out_1lsb=1.0657e-05, iref_error_load=3.3563e-08, nodea_error_load=9.5124e-05, base_error_load=1.8781e-05, iref_1pct=9.5096e-06, iref_03pct=9.5625e-06, nodea_10mv=9.8648e-06, base_01mv=1.0243e-05, en_us=0.24828, iref_1pct_us=0.49708, iref_03pct_us=0.55003, nodea_10mv_us=0.85227, base_01mv_us=1.2306, load_us=1.2483, settle_us=1.6449, nodea_at_pre=0.95296, base_at_pre=0.2749, pre_end_us=0.49857, nodea_pre_end_mv=-167.36, base_pre_end_mv=-159.81, nodea_at_load=1.1204, base_at_load=0.43469, gate_at_load=2.2778, nodea_load_mv=0.094713, base_load_mv=-0.018789, cancel_gate_load_mv=0.068676, iout_final_ua=19.804 and 4 more
   * - pd
     - ss_cold_high
     - ivdd=-1.2174e-09, ivddl=-1.2227e-08, ivdd_na=1.2174, ivddl_na=12.227, collector_max_v=0.00021782
   * - pd
     - ff_hot_low
     - ivdd=-5.0374e-09, ivddl=-1.4854e-07, ivdd_na=5.0374, ivddl_na=148.54, collector_max_v=0.00090482
   * - pd
     - tt_passives_wcs_hot_low
     - ivdd=-2.8315e-09, ivddl=-3.2407e-08, ivdd_na=2.8315, ivddl_na=32.407, collector_max_v=0.00021726
   * - pd
     - sf_cold
     - ivdd=-1.1165e-09, ivddl=-2.0131e-08, ivdd_na=1.1165, ivddl_na=20.131, collector_max_v=0.00023767
   * - pd
     - sf_hot
     - ivdd=-2.9271e-09, ivddl=-4.4486e-08, ivdd_na=2.9271, ivddl_na=44.486, collector_max_v=0.00025572
   * - pd
     - fs_cold
     - ivdd=-1.1176e-09, ivddl=-1.4734e-08, ivdd_na=1.1176, ivddl_na=14.734, collector_max_v=0.00022332
   * - pd
     - fs_hot
     - ivdd=-2.8444e-09, ivddl=-3.1586e-08, ivdd_na=2.8444, ivddl_na=31.586, collector_max_v=0.00042666
   * - vdd_monitor
     - ss_cold_high
     - t_up=1.4049e-05, t_down=5.8217e-05, vdd_up=2.5287, vdd_down=0.32094, ivdd_valid=-1.4746e-14, ivddl_valid=-1.214e-08, ivdd_na=1.4746e-05, ivddl_na=12.14
   * - vdd_monitor
     - ff_hot_low
     - t_up=1.8436e-05, t_down=5.7497e-05, vdd_up=2.4888, vdd_down=0.33796, ivdd_valid=-9.3019e-12, ivddl_valid=-4.8678e-08, ivdd_na=0.0093019, ivddl_na=48.678
   * - vdd_monitor
     - tt_passives_wcs_hot_low
     - t_up=1.8455e-05, t_down=5.7868e-05, vdd_up=2.4914, vdd_down=0.2878, ivdd_valid=-2.43e-12, ivddl_valid=-1.8785e-08, ivdd_na=0.00243, ivddl_na=18.785
   * - vdd_monitor
     - sf_cold
     - t_up=1.82e-05, t_down=5.6422e-05, vdd_up=2.457, vdd_down=0.48298, ivdd_valid=-2.046e-14, ivddl_valid=-1.9687e-08, ivdd_na=2.046e-05, ivddl_na=19.687
   * - vdd_monitor
     - sf_hot
     - t_up=1.7992e-05, t_down=5.7353e-05, vdd_up=2.4289, vdd_down=0.35734, ivdd_valid=-2.4064e-12, ivddl_valid=-2.0824e-08, ivdd_na=0.0024064, ivddl_na=20.824
   * - vdd_monitor
     - fs_cold
     - t_up=1.9152e-05, t_down=5.8275e-05, vdd_up=2.5855, vdd_down=0.23293, ivdd_valid=-8.5372e-15, ivddl_valid=-1.4407e-08, ivdd_na=8.5372e-06, ivddl_na=14.407
   * - vdd_monitor
     - fs_hot
     - t_up=1.8931e-05, t_down=5.8422e-05, vdd_up=2.5557, vdd_down=0.21309, ivdd_valid=-3.5824e-12, ivddl_valid=-1.7017e-08, ivdd_na=0.0035824, ivddl_na=17.017

Runs that printed no figures: none.

Rows, each at its worst crossing:

- row unary, met on the schematic: 0.1376989 % (at most 1) at tt_passives_wcs_hot_low; 7 values from 0.061635 to 0.1377
- row wake, met on the schematic: 1.65893 us (at most 2) at tt_passives_wcs_hot_low; 7 values from 1.393 to 1.6589
- row step, met on the schematic: 25.0236 ns (at most 100) at tt_passives_wcs_hot_low; 7 values from 17.77 to 25.024
- row pd_current, met on the schematic: 5.037441 nA (at most 50) at ff_hot_low; 7 values from 1.1165 to 5.0374
- row vi_loop_pm, met on the schematic: 64.99944 deg (at least 45) at ff_hot_low; 7 values from 64.999 to 80.109
- row mirror_loop_pm, met on the schematic: 53.2586 deg (at least 45) at ff_hot_low; 7 values from 53.259 to 59.88
- row dump_loop_pm, met on the schematic: 110.6308 deg (at least 45) at ff_hot_low; 17 values from 110.63 to 132.09
- row vdd_monitor_trip, met on the schematic: 2.585455 V (at least 2.2, at most 2.65) at fs_cold; 7 values from 2.4289 to 2.5855

Run of 2026-12-25 at commit ca1f777
-----------------------------------

With the VCAS replica at twice the current with half the resistance and a
3 pF bypass (design notes, "Wake-up over the plan's 1.6 us at hot
crossings"). The runner wrote "ca1f777 with uncommitted changes": the only
change was the rewrapping of a comment in the dnl bench, which this run does
not use. Every run printed its figures and every row is met. Wake-up at code
200 takes 1.324 to 1.411 us, within the plan's 1.6 us at every crossing. Of
the plan's phases, measured from PD release: the reference current is within
1 % by 0.456 to 0.529 us (0.21 to 0.28 us after EN, budget 0.35 us), and the
output within 1 LSB 0.08 to 0.16 us after the code load (budget 0.3 us); but
node A comes within 10 mV only 0.76 to 0.98 us after PD release, over the
0.85 us share (0.6 us after EN) at sf and fs at 85 C and at tt with
worst-case passives, 85 C, where its precharge ends 171 to 210 mV low;
``signoff/pending`` lists it. Wake phases from the wake bench's figures
(times from PD release):

.. list-table::
   :header-rows: 1

   * - Crossing
     - reference within 1 % (us)
     - node A within 10 mV (us)
     - node A at the end of PRE (mV)
     - output within 1 LSB after the load (us)
     - total (us)
   * - ss_cold_high
     - 0.469
     - 0.831
     - -111
     - 0.085
     - 1.333
   * - ff_hot_low
     - 0.456
     - 0.765
     - -118
     - 0.091
     - 1.340
   * - tt_passives_wcs_hot_low
     - 0.529
     - 0.979
     - -210
     - 0.163
     - 1.411
   * - sf_cold
     - 0.492
     - 0.788
     - -146
     - 0.076
     - 1.324
   * - sf_hot
     - 0.491
     - 0.869
     - -171
     - 0.100
     - 1.348
   * - fs_cold
     - 0.500
     - 0.794
     - -148
     - 0.083
     - 1.331
   * - fs_hot
     - 0.500
     - 0.879
     - -174
     - 0.107
     - 1.356

Raw table as the runner wrote it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
   * - vi_loop
     - ss_cold_high
     - iref_ua=2.939, mirror_error_pct=0.0057307, dc_gain_db=92.655, pm_deg=80.126, ugf_hz=2.7517e+07, opamp_out_max_v=3.6
   * - vi_loop
     - ff_hot_low
     - iref_ua=3.5181, mirror_error_pct=0.0074791, dc_gain_db=89.807, pm_deg=65.17, ugf_hz=2.0117e+07, opamp_out_max_v=2.7
   * - vi_loop
     - tt_passives_wcs_hot_low
     - iref_ua=2.8787, mirror_error_pct=0.006147, dc_gain_db=90.28, pm_deg=72.685, ugf_hz=1.4291e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_cold
     - iref_ua=3.2327, mirror_error_pct=0.0031919, dc_gain_db=91.41, pm_deg=71.906, ugf_hz=2.4255e+07, opamp_out_max_v=2.7
   * - vi_loop
     - sf_hot
     - iref_ua=3.1665, mirror_error_pct=0.0067532, dc_gain_db=90.128, pm_deg=68.82, ugf_hz=1.6665e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_cold
     - iref_ua=3.2326, mirror_error_pct=0.0028828, dc_gain_db=91.248, pm_deg=72.562, ugf_hz=2.3618e+07, opamp_out_max_v=2.7
   * - vi_loop
     - fs_hot
     - iref_ua=3.1665, mirror_error_pct=0.0061932, dc_gain_db=89.977, pm_deg=69.411, ugf_hz=1.6292e+07, opamp_out_max_v=2.7
   * - mirror_loop
     - ss_cold_high
     - ugf_hz=3.7312e+06, phase_deg=-117.88, pm_deg=62.119, dc_gain_db=72.336
   * - mirror_loop
     - ff_hot_low
     - ugf_hz=3.3392e+06, phase_deg=-124.64, pm_deg=55.356, dc_gain_db=71.656
   * - mirror_loop
     - tt_passives_wcs_hot_low
     - ugf_hz=2.253e+06, phase_deg=-122.81, pm_deg=57.187, dc_gain_db=67.134
   * - mirror_loop
     - sf_cold
     - ugf_hz=4.4781e+06, phase_deg=-118.9, pm_deg=61.099, dc_gain_db=74.083
   * - mirror_loop
     - sf_hot
     - ugf_hz=2.7185e+06, phase_deg=-123.84, pm_deg=56.156, dc_gain_db=69.596
   * - mirror_loop
     - fs_cold
     - ugf_hz=4.4852e+06, phase_deg=-118.71, pm_deg=61.288, dc_gain_db=74.08
   * - mirror_loop
     - fs_hot
     - ugf_hz=2.721e+06, phase_deg=-123.71, pm_deg=56.289, dc_gain_db=69.597
   * - dump_loop
     - ss_cold_high
     - dc_gain_db=71.055..71.525, pm_deg=124.38..132.77
   * - dump_loop
     - ff_hot_low
     - dc_gain_db=6.6201..72.442, pm_deg=110.63..119.02
   * - dump_loop
     - tt_passives_wcs_hot_low
     - dc_gain_db=30.374..69.522, pm_deg=100.02..120.2
   * - dump_loop
     - sf_cold
     - dc_gain_db=71.779..72.66, pm_deg=121.15..129.35
   * - dump_loop
     - sf_hot
     - dc_gain_db=23.539..70.69, pm_deg=97.94..117.79
   * - dump_loop
     - fs_cold
     - dc_gain_db=72.059..72.879, pm_deg=121.88..130.55
   * - dump_loop
     - fs_hot
     - dc_gain_db=32.401..70.916, pm_deg=100.59..118.53
   * - unary
     - ss_cold_high
     - unary_error_max_pct=0.12267, mirror_ratio_error_pct=0.0049523, helper_vcb_v=-0.41567, helper_ib_na=4.1697, replica_vcb_v=0.64049, replica_vce_v=1.4695, iref_ua=2.9388, iout_ua=20.547
   * - unary
     - ff_hot_low
     - unary_error_max_pct=0.061652, mirror_ratio_error_pct=0.0083325, helper_vcb_v=0.2079, helper_ib_na=-1.7403, replica_vcb_v=0.32323, replica_vce_v=1.0062, iref_ua=3.5179, iout_ua=24.64
   * - unary
     - tt_passives_wcs_hot_low
     - unary_error_max_pct=0.13771, mirror_ratio_error_pct=0.0067989, helper_vcb_v=-0.053546, helper_ib_na=-3.656, replica_vcb_v=0.42172, replica_vce_v=1.1152, iref_ua=2.8786, iout_ua=20.178
   * - unary
     - sf_cold
     - unary_error_max_pct=0.083614, mirror_ratio_error_pct=0.0022133, helper_vcb_v=-0.40715, helper_ib_na=2.7788, replica_vcb_v=0.54813, replica_vce_v=1.3723, iref_ua=3.2325, iout_ua=22.609
   * - unary
     - sf_hot
     - unary_error_max_pct=0.091142, mirror_ratio_error_pct=0.0075129, helper_vcb_v=-0.040215, helper_ib_na=-2.5255, replica_vcb_v=0.37291, replica_vce_v=1.0598, iref_ua=3.1663, iout_ua=22.184
   * - unary
     - fs_cold
     - unary_error_max_pct=0.13458, mirror_ratio_error_pct=0.0018881, helper_vcb_v=-0.40724, helper_ib_na=4.4001, replica_vcb_v=0.59665, replica_vce_v=1.4209, iref_ua=3.2325, iout_ua=22.597
   * - unary
     - fs_hot
     - unary_error_max_pct=0.073429, mirror_ratio_error_pct=0.0069703, helper_vcb_v=-0.040324, helper_ib_na=-1.9991, replica_vcb_v=0.42231, replica_vce_v=1.1093, iref_ua=3.1663, iout_ua=22.18
   * - step
     - ss_cold_high
     - before=1.165e-05, late=1.1742e-05, last_out=1.2083e-07, settle_ns=20.328, step_na=91.611, final_drift_na=-0.018578
   * - step
     - ff_hot_low
     - before=1.397e-05, late=1.4081e-05, last_out=1.2543e-07, settle_ns=24.934, step_na=109.97, final_drift_na=-0.16805
   * - step
     - tt_passives_wcs_hot_low
     - before=1.144e-05, late=1.153e-05, last_out=1.2661e-07, settle_ns=26.11, step_na=90.011, final_drift_na=0.26052
   * - step
     - sf_cold
     - before=1.2819e-05, late=1.2919e-05, last_out=1.188e-07, settle_ns=18.299, step_na=100.86, final_drift_na=0.0037888
   * - step
     - sf_hot
     - before=1.2578e-05, late=1.2677e-05, last_out=1.2614e-07, settle_ns=25.637, step_na=99.052, final_drift_na=0.092464
   * - step
     - fs_cold
     - before=1.2812e-05, late=1.2913e-05, last_out=1.2042e-07, settle_ns=19.915, step_na=100.81, final_drift_na=-0.0032543
   * - step
     - fs_hot
     - before=1.2576e-05, late=1.2674e-05, last_out=1.2645e-07, settle_ns=25.954, step_na=99.046, final_drift_na=0.24614
   * - wake
     - ss_cold_high
     - en_edge=9.2608e-06, pre_end=9.511e-06, load_edge=1.0261e-05, out_1lsb=1.0346e-05, iref_error_load=5.2713e-08, nodea_error_load=0.00017235, base_error_load=0.00014691, iref_1pct=9.4813e-06, iref_03pct=9.4907e-06, nodea_10mv=9.8438e-06, en_us=0.24828, iref_1pct_us=0.46876, iref_03pct_us=0.47824, nodea_10mv_us=0.8313, load_us=1.2483, settle_us=1.3334, nodea_at_pre=1.3845, base_at_pre=0.55995, pre_end_us=0.49845, nodea_pre_end_mv=-111.14, base_pre_end_mv=-107.73, nodea_at_load=1.4955, base_at_load=0.66753, gate_at_load=2.9597, nodea_load_mv=-0.17269, base_load_mv=-0.14687, cancel_gate_load_mv=0.16403, iout_final_ua=18.346, iref_final_ua=2.9388, nodea_final_v=1.4957 and 2 more
   * - wake
     - ff_hot_low
     - en_edge=9.2608e-06, pre_end=9.5109e-06, load_edge=1.0261e-05, out_1lsb=1.0352e-05, iref_error_load=3.0922e-08, nodea_error_load=6.2568e-05, base_error_load=5.0277e-05, iref_1pct=9.4682e-06, iref_03pct=9.5281e-06, nodea_10mv=9.7772e-06, base_01mv=1.0169e-05, en_us=0.24827, iref_1pct_us=0.4557, iref_03pct_us=0.5156, nodea_10mv_us=0.76467, base_01mv_us=1.157, load_us=1.2483, settle_us=1.3397, nodea_at_pre=0.99364, base_at_pre=0.32396, pre_end_us=0.49838, nodea_pre_end_mv=-118.46, base_pre_end_mv=-106.73, nodea_at_load=1.112, base_at_load=0.43065, gate_at_load=2.3773, nodea_load_mv=-0.062863, base_load_mv=-0.050301, cancel_gate_load_mv=0.48394, iout_final_ua=22 and 4 more
   * - wake
     - tt_passives_wcs_hot_low
     - en_edge=9.2608e-06, pre_end=9.5109e-06, load_edge=1.0261e-05, out_1lsb=1.0424e-05, iref_error_load=1.6337e-07, nodea_error_load=0.00089695, base_error_load=0.00023478, iref_1pct=9.5412e-06, iref_03pct=9.6092e-06, nodea_10mv=9.9914e-06, en_us=0.24828, iref_1pct_us=0.52867, iref_03pct_us=0.59666, nodea_10mv_us=0.97893, load_us=1.2483, settle_us=1.4114, nodea_at_pre=0.92395, base_at_pre=0.22734, pre_end_us=0.49836, nodea_pre_end_mv=-209.6, base_pre_end_mv=-213.96, nodea_at_load=1.1326, base_at_load=0.44106, gate_at_load=2.2783, nodea_load_mv=-0.89743, base_load_mv=-0.23475, cancel_gate_load_mv=-0.017104, iout_final_ua=18.016, iref_final_ua=2.8786, nodea_final_v=1.1335 and 2 more
   * - wake
     - sf_cold
     - en_edge=9.2608e-06, pre_end=9.5109e-06, load_edge=1.0261e-05, out_1lsb=1.0337e-05, iref_error_load=4.4626e-08, nodea_error_load=9.9633e-05, base_error_load=8.4028e-05, iref_1pct=9.5046e-06, iref_03pct=9.5639e-06, nodea_10mv=9.8002e-06, base_01mv=1.0242e-05, en_us=0.24828, iref_1pct_us=0.49208, iref_03pct_us=0.55138, nodea_10mv_us=0.78766, base_01mv_us=1.2297, load_us=1.2483, settle_us=1.3244, nodea_at_pre=1.3408, base_at_pre=0.52106, pre_end_us=0.49835, nodea_pre_end_mv=-146.36, base_pre_end_mv=-142.45, nodea_at_load=1.4871, base_at_load=0.66342, gate_at_load=2.1534, nodea_load_mv=-0.099459, base_load_mv=-0.084069, cancel_gate_load_mv=1.5207, iout_final_ua=20.187 and 4 more
   * - wake
     - sf_hot
     - en_edge=9.2608e-06, pre_end=9.5107e-06, load_edge=1.0261e-05, out_1lsb=1.0361e-05, iref_error_load=9.4776e-08, nodea_error_load=0.0001212, base_error_load=0.00018289, iref_1pct=9.5033e-06, iref_03pct=9.5684e-06, nodea_10mv=9.8819e-06, en_us=0.24828, iref_1pct_us=0.49078, iref_03pct_us=0.55586, nodea_10mv_us=0.86937, load_us=1.2483, settle_us=1.3482, nodea_at_pre=0.9494, base_at_pre=0.27156, pre_end_us=0.49821, nodea_pre_end_mv=-170.81, base_pre_end_mv=-163.16, nodea_at_load=1.1201, base_at_load=0.43453, gate_at_load=2.3272, nodea_load_mv=-0.12097, base_load_mv=-0.18293, cancel_gate_load_mv=0.084406, iout_final_ua=19.808, iref_final_ua=3.1663, nodea_final_v=1.1202 and 2 more
   * - wake
     - fs_cold
     - en_edge=9.2608e-06, pre_end=9.5106e-06, load_edge=1.0261e-05, out_1lsb=1.0344e-05, iref_error_load=5.0597e-08, nodea_error_load=0.00012033, base_error_load=0.00010094, iref_1pct=9.5129e-06, iref_03pct=9.5814e-06, nodea_10mv=9.8069e-06, en_us=0.24828, iref_1pct_us=0.50041, iref_03pct_us=0.56894, nodea_10mv_us=0.79439, load_us=1.2483, settle_us=1.3311, nodea_at_pre=1.3395, base_at_pre=0.51908, pre_end_us=0.49807, nodea_pre_end_mv=-147.7, base_pre_end_mv=-144.41, nodea_at_load=1.4871, base_at_load=0.66339, gate_at_load=2.1053, nodea_load_mv=-0.12029, base_load_mv=-0.10091, cancel_gate_load_mv=1.9188, iout_final_ua=20.176, iref_final_ua=3.2325, nodea_final_v=1.4872 and 2 more
   * - wake
     - fs_hot
     - en_edge=9.2608e-06, pre_end=9.5106e-06, load_edge=1.0261e-05, out_1lsb=1.0368e-05, iref_error_load=1.0713e-07, nodea_error_load=0.00017603, base_error_load=0.00023835, iref_1pct=9.5123e-06, iref_03pct=9.5854e-06, nodea_10mv=9.8919e-06, en_us=0.24828, iref_1pct_us=0.49976, iref_03pct_us=0.57287, nodea_10mv_us=0.87936, load_us=1.2483, settle_us=1.3558, nodea_at_pre=0.94598, base_at_pre=0.26846, pre_end_us=0.49808, nodea_pre_end_mv=-174.35, base_pre_end_mv=-166.26, nodea_at_load=1.1201, base_at_load=0.43447, gate_at_load=2.2778, nodea_load_mv=-0.1765, base_load_mv=-0.23836, cancel_gate_load_mv=0.096676, iout_final_ua=19.804, iref_final_ua=3.1663, nodea_final_v=1.1203 and 2 more
   * - pd
     - ss_cold_high
     - ivdd=-1.2354e-09, ivddl=-1.2227e-08, ivdd_na=1.2354, ivddl_na=12.227, collector_max_v=0.00016901
   * - pd
     - ff_hot_low
     - ivdd=-5.0713e-09, ivddl=-1.4854e-07, ivdd_na=5.0713, ivddl_na=148.54, collector_max_v=0.0009049
   * - pd
     - tt_passives_wcs_hot_low
     - ivdd=-2.8587e-09, ivddl=-3.2407e-08, ivdd_na=2.8587, ivddl_na=32.407, collector_max_v=0.00020217
   * - pd
     - sf_cold
     - ivdd=-1.1116e-09, ivddl=-2.0131e-08, ivdd_na=1.1116, ivddl_na=20.131, collector_max_v=0.0001798
   * - pd
     - sf_hot
     - ivdd=-2.9339e-09, ivddl=-4.4486e-08, ivdd_na=2.9339, ivddl_na=44.486, collector_max_v=0.00019314
   * - pd
     - fs_cold
     - ivdd=-1.1171e-09, ivddl=-1.4734e-08, ivdd_na=1.1171, ivddl_na=14.734, collector_max_v=0.00017123
   * - pd
     - fs_hot
     - ivdd=-2.8505e-09, ivddl=-3.1586e-08, ivdd_na=2.8505, ivddl_na=31.586, collector_max_v=0.00042668
   * - vdd_monitor
     - ss_cold_high
     - t_up=1.4049e-05, t_down=5.8217e-05, vdd_up=2.5287, vdd_down=0.32094, ivdd_valid=-1.4746e-14, ivddl_valid=-1.214e-08, ivdd_na=1.4746e-05, ivddl_na=12.14
   * - vdd_monitor
     - ff_hot_low
     - t_up=1.8436e-05, t_down=5.7497e-05, vdd_up=2.4888, vdd_down=0.33796, ivdd_valid=-9.3019e-12, ivddl_valid=-4.8678e-08, ivdd_na=0.0093019, ivddl_na=48.678
   * - vdd_monitor
     - tt_passives_wcs_hot_low
     - t_up=1.8455e-05, t_down=5.7868e-05, vdd_up=2.4914, vdd_down=0.2878, ivdd_valid=-2.43e-12, ivddl_valid=-1.8785e-08, ivdd_na=0.00243, ivddl_na=18.785
   * - vdd_monitor
     - sf_cold
     - t_up=1.82e-05, t_down=5.6422e-05, vdd_up=2.457, vdd_down=0.48298, ivdd_valid=-2.046e-14, ivddl_valid=-1.9687e-08, ivdd_na=2.046e-05, ivddl_na=19.687
   * - vdd_monitor
     - sf_hot
     - t_up=1.7992e-05, t_down=5.7353e-05, vdd_up=2.4289, vdd_down=0.35734, ivdd_valid=-2.4064e-12, ivddl_valid=-2.0824e-08, ivdd_na=0.0024064, ivddl_na=20.824
   * - vdd_monitor
     - fs_cold
     - t_up=1.9152e-05, t_down=5.8275e-05, vdd_up=2.5855, vdd_down=0.23293, ivdd_valid=-8.5372e-15, ivddl_valid=-1.4407e-08, ivdd_na=8.5372e-06, ivddl_na=14.407
   * - vdd_monitor
     - fs_hot
     - t_up=1.8931e-05, t_down=5.8422e-05, vdd_up=2.5557, vdd_down=0.21309, ivdd_valid=-3.5824e-12, ivddl_valid=-1.7017e-08, ivdd_na=0.0035824, ivddl_na=17.017

Runs that printed no figures: none.

Rows, each at its worst crossing:

- row unary, met on the schematic: 0.1377119 % (at most 1) at tt_passives_wcs_hot_low; 7 values from 0.061652 to 0.13771
- row wake, met on the schematic: 1.41136 us (at most 2) at tt_passives_wcs_hot_low; 7 values from 1.3244 to 1.4114
- row step, met on the schematic: 26.1097 ns (at most 100) at tt_passives_wcs_hot_low; 7 values from 18.299 to 26.11
- row pd_current, met on the schematic: 5.071332 nA (at most 50) at ff_hot_low; 7 values from 1.1116 to 5.0713
- row vi_loop_pm, met on the schematic: 65.17036 deg (at least 45) at ff_hot_low; 7 values from 65.17 to 80.126
- row mirror_loop_pm, met on the schematic: 55.3556 deg (at least 45) at ff_hot_low; 7 values from 55.356 to 62.119
- row dump_loop_pm, met on the schematic: 97.94003 deg (at least 45) at sf_hot; 21 values from 97.94 to 132.77
- row vdd_monitor_trip, met on the schematic: 2.585455 V (at least 2.2, at most 2.65) at fs_cold; 7 values from 2.4289 to 2.5855

After this run ``dump_loop`` lost its operating point at slow in a
``signoff sim`` run (design notes, "Dump loop's operating point at slow
after the VCAS change"), and the bench's shunt went from 1 Tohm to 100 Gohm.
The seven ``dump_loop`` decks of this run were run again directly with
ngspice with only that option changed; margins at codes 0, 128 and 255
(degrees):

.. list-table::
   :header-rows: 1

   * - Crossing
     - code 0
     - code 128
     - code 255
   * - ss_cold_high
     - 132.81
     - 130.59
     - 124.39
   * - ff_hot_low
     - 109.14
     - 116.86
     - 110.63
   * - tt_passives_wcs_hot_low
     - 117.90
     - 120.20
     - 113.57
   * - sf_cold
     - 129.44
     - 126.96
     - 121.15
   * - sf_hot
     - 113.77
     - 117.79
     - 111.55
   * - fs_cold
     - 130.63
     - 127.98
     - 121.88
   * - fs_hot
     - 116.77
     - 118.53
     - 112.00

Self-heating comparison
-----------------------

``make selft`` (``benches/run_selft.py``) runs the unary bench at tt with
every npn13G2 of the macro, the extracted array included, at ``selft=0`` as
built and again at ``selft=1``, the kit's default. Run on 2026-12-24 at
commit 0afc870, schematic cells with the extracted array:

.. list-table::
   :header-rows: 1

   * - Case
     - selft=0
     - selft=1
   * - unary error at tt (%)
     - 0.030884
     - 0.032412
   * - unary error at tt, 85 C (%)
     - 0.12815
     - 0.12929
   * - helper base current at tt (nA)
     - -0.53204
     - -0.58053
   * - reference current at tt (uA)
     - 3.2017
     - 3.2017

Self-heating moves the unary error by 0.0015 % at tt and 0.0011 % at 85 C,
so ``selft=0``, which the wake and start-up benches need in the cold (design
review, R4), costs no accuracy figure.

Loop benches on their own solver settings
-----------------------------------------

On 2026-12-24 the decks that ``signoff`` wrote for ``mirror_loop`` and
``dump_loop`` (the clean-clone CI run of commit 0afc870 at tt, slow and fast,
and the crossing run above) were run again directly with ngspice, with the
one option line that commit ab02aaa puts into each bench. Phase margins in
degrees, at code 0, 128 and 255 for the dump loop:

.. list-table::
   :header-rows: 1

   * - Place
     - mirror_loop, sparse solver
     - dump_loop, KLU with rshunt=1e12
   * - tt
     - 56.24
     - 123.7, 125.4, 117.0
   * - slow
     - 59.58
     - 131.3, 131.5, 122.6
   * - fast
     - 53.58
     - 97.8, 119.7, 111.6
   * - ss_cold_high
     - 59.88
     - 132.7, 132.1, 124.4
   * - ff_hot_low
     - 53.26
     - 119.0, 119.5, 110.6
   * - tt_passives_wcs_hot_low
     - 55.40
     - 100.0, 122.4, 113.6
   * - sf_cold
     - 58.66
     - 129.3, 129.4, 121.1
   * - sf_hot
     - 54.21
     - 97.9, 119.7, 111.6
   * - fs_cold
     - 58.87
     - 130.5, 131.3, 121.9
   * - fs_hot
     - 54.35
     - 100.6, 121.2, 112.0

With the sparse solver ``dump_loop`` lost its operating point at fs_cold (no
figure), and with KLU alone it lost it at slow; both runs are recorded in the
design notes, "Loop benches' operating points at slow".
