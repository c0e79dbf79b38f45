# zarva-ladder

zarva-ladder is an 8-bit programmable reference current for the battery-charger section of a power-management chip on IHP SG13G2. It sinks 0 to 25.5 uA into a diode-connected load in 100 nA steps, from a 2.7 to 3.6 V analog rail and a 1.2 V logic rail, over -40 to 85 C. It is a hard macro with a power-down state and a sequenced wake-up, and it replaces the off-chip resistor, trimmed mirror and pin that each charger threshold used to need.

A two-stage op-amp forces the 1.2 V reference across a 375 kohm rppd resistor through an hv NMOS, and a cascoded hv PMOS mirror turns the 3.2 uA around into node A. An npn13G2 mirror with one emitter-follower beta helper copies it into a 3+5 segmented array of unit npn devices (seven unary segments of 32 units, binary bits of 1 to 16 units, K = 10 separately written npn13G2 per unit). A replica of the helper at a quarter of its emitter current, whose base current is mirrored four times into node A, cancels the helper's base current; its collector sits under an hv NMOS cascode whose gate is one diode above its base, so it never has the supply across it. Every collector of the array sits near 0.4 V under an hv NMOS cascode. Each segment is steered by an hv NMOS pair to IOUT or to DUMP, which a unity-gain buffer holds at the IOUT voltage. A SystemVerilog sequencer holds every segment on DUMP until the supply is valid and the reference regulates, then loads the code through the thermometer decode.

The supply monitor needs no VREF: a bandgap comparator on a divider of VDD trips at 2.416 to 2.421 V rising and 2.306 to 2.334 V falling, and a power-good filter in the VDD domain (an RC, 2.7 to 7.0 us after the trip) makes VDD_OK (the `vdd_monitor` bench on a 1 ms ramp at tt, slow and fast, schematic cells, clean-clone CI run of 9469d4a). A bias-ready detector reports that the reference current exceeds a VREF-free start-bias current and that the op-amp's output stage is off its upper rail. The sequencer waits in WAKE for both, restarts WAKE (with its precharge) while either is missing, and drops READY and returns to WAKE when either falls in RUN. At wake-up a start bias that needs no loop current biases the op-amp during the first five clock periods (BOOST) and then falls to a trickle, and during the first two (PRE) a source follower pulls node A up to a two-VBE replica level that errs low. The npn array is drawn by a script as a common-centroid matrix with a dummy ring, and every bench simulates its extracted netlist.

```
VREF -> vi_opamp -> MN -> rppd 375k          3.2 uA = VREF / R
  start_bias (BOOST, trickle)   cascoded PMOS 1:1 mirror -> node A -> npn_mirror (beta helper) -> BASE
  bias_ready <- reference copy, op-amp output sense   ^ nodea_precharge, base_cancel   |
                                   REF cascode <- npn_array (drawn): REF 32u, S0..S6 32u, B0..B4 1..16u
  vdd_monitor (bandgap comparator, filter)                     | cascodes (VCAS)
      -> VDD_OK, BIAS_OK -> zarva_ladder_ctrl -> kit buffers -> steer[12] -> IOUT or DUMP
                                                 dump_buffer: DUMP follows IOUT
IOUT -> load: diode-connected hv PMOS 10u/2u plus 200 fF, to VDD
```

## Results

Every row of both configurations at each corner, from the last clean-clone CI run: `.ci/run` on commit 9469d4a, 2026-12-25, with an empty HOME on eight cores, which ended `SIGNOFF PASS` for `npn_array` and `SIGNOFF PASS` for `zarva_ladder`, exit 0, after 2,296 s (38 min 16 s), over the 30-minute aim for CI (`ci_wall_time` in `signoff/pending`; its parts in `doc/bench_times.rst`). The netlist column is signoff's label: `layout` is the extracted npn array alone; `schematic` is the macro's hand-written cells with the extracted npn array in place (the project's own copy of its extraction, capacitance only), since every bench of the macro simulates the drawn array; `configured` marks the project's own commands (sequencer testbench, OpenROAD flow). Mismatch rows give the worst of their fixed-seed samples: 80 for the DNL rows (40 at -40 C and 40 at 85 C, typical process, 2.7 V), 40 for the monitor's trip (typical process); the model's yield is over 10,000 draws at tt and 2.7 V. The dump loop gives the worst of codes 0, 128 and 255 (at fast code 0 has no crossing, so two values); crossing rows give their one place. Empty cells are corners that a row does not run. The table is written by `doc/results_table.py` from the run's `values.csv` files.

| Row | Limit | tt | slow | fast | other places, worst (count) | netlist |
|---|---|---|---|---|---|---|
| dnl | at most 0.5 LSB | 0.0043 | 0.0028 | 0.0132 |  | schematic |
| dnl_mismatch | at least -0.9 LSB |  |  |  | -0.6148 (80) | schematic |
| monotonic_mismatch | at least 0 nA |  |  |  | 38.06 (80) | schematic |
| unary | at most 1.0 % | 0.1135 | 0.04969 | 0.164 |  | schematic |
| wake | at most 2.0 us | 1.344 | 1.56 | 1.337 |  | schematic |
| step | at most 100 ns | 20.55 | 21.55 | 20.98 |  | schematic |
| pd_current | at most 50 nA | 1.488 | 1.196 | 7.882 |  | schematic |
| active_current | at most 150 uA | 106.8 |  |  |  | schematic |
| function_typical | at least 97 and at most 103 nA | 100.1 |  |  |  | schematic |
| function_corners | at most 1.0 LSB | 0.0166 | 0.0152 | 0.0239 |  | schematic |
| vi_loop_pm | at least 45 deg | 60.42 | 62.5 | 56.78 |  | schematic |
| mirror_loop_pm | at least 45 deg | 53.76 | 57.36 | 51.03 |  | schematic |
| dump_loop_pm | at least 45 deg | 99.05 (3) | 122.6 (3) | 111.6 (2) |  | schematic |
| startup | at most 10 us | 0.6756 | 0.6755 | 0.6737 |  | schematic |
| model_inl | at most 0.1 LSB | 0.0022 |  |  |  | schematic |
| model_yield | at least 99 % |  |  |  | 99.98 | schematic |
| code128_drift | at most 1.5 % | 1.075 |  |  |  | schematic |
| logic_bench | at most 0 failures | 0 |  |  |  | configured |
| logic_reset | at most 0 outputs | 0 |  |  |  | configured |
| flow_violations | at most 0 violations | 0 |  |  |  | configured |
| flow_setup_slack | at least 0 ns | 98.62 |  |  |  | configured |
| flow_hold_slack | at least 0 ns | 0.1155 |  |  |  | configured |
| ready_after_supply | at least 0 us | 3.386 | 7.386 | 1.386 |  | schematic |
| ready_vdd_10us_ramp | at least 2.2 V | 3.3 | 2.7 | 3.6 |  | schematic |
| ready_vdd_100us_ramp | at least 2.2 V | 2.62 | 2.683 | 2.57 |  | schematic |
| ready_vdd_1ms_ramp | at least 2.2 V | 2.433 | 2.436 | 2.435 |  | schematic |
| function_slow_high_supply | at most 1.0 LSB |  |  |  | 0.0208 | schematic |
| wake_slow_high_supply | at most 2.0 us |  |  |  | 1.346 | schematic |
| wake_fast_low_supply | at most 2.0 us |  |  |  | 1.417 | schematic |
| ready_vref_zero | at most 0.3 V | 0 | 0 | 0 |  | schematic |
| wake_pd_with_reset | at most 2.0 us | 1.344 | 1.548 | 1.338 |  | schematic |
| wake_reset_in_run | at most 2.0 us | 1.343 | 1.352 | 1.337 |  | schematic |
| vref_dip_ready_drop | at least 1 events | 1 | 1 | 1 |  | schematic |
| vref_dip_recovery | at most 2.0 us | 1.466 | 1.48 | 1.262 |  | schematic |
| pd_rail_order_current | at most 1 uA | 0.001719 | 0.001418 | 0.008315 |  | schematic |
| pd_rail_order_output | at most 10 nA | 1.548 | 1.303 | 1.699 |  | schematic |
| step_slow_high_supply | at most 100 ns |  |  |  | 20.9 | schematic |
| unary_slow_hot | at most 1.0 % |  |  |  | 0.1855 | schematic |
| pd_slow_high_supply | at most 50 nA |  |  |  | 1.189 | schematic |
| vdd_monitor_trip | at least 2.2 and at most 2.65 V | 2.432 | 2.435 | 2.431 |  | schematic |
| vdd_monitor_trip_mismatch | at least 2.2 and at most 2.65 V |  |  |  | 2.542 (40) | schematic |
| flow_gate_bench | at most 0 failures | 0 |  |  |  | configured |
| array_dnl | at most 0.5 LSB | 0.0003 | 0.0004 | 0.0003 |  | layout |

The same run caught the five planted faults, each a patch that the sign-off applies to a copy: the beta helper's collector on VDD (`unary` 2.7 to 96.8 %, against 1 %), one binary pair's output and dump drains exchanged (`dnl` 17.1 LSB, against 0.5), the base-current mirror at 2:1 (`unary_slow_hot` 2.26 %), the thermometer decode one segment short (`logic_bench` 46 failures, against 0), and one B4 unit moved onto S3's collector line in a copy of the layout script (LVS of `npn_array`: S3 with 330 emitters in the layout against 320 in the schematic, B4 with 150 against 160).

The datasheet (`doc/datasheet.rst`) and the model record (`doc/model_record.rst`) are written from this run. At tt the model's INL agrees with the transistors' to 0.0022 LSB (`model_inl`); against the 80 transistor samples its sigma of DNL at the major carries is 0.249 to 0.253 LSB against 0.213 to 0.267 LSB, and the mean of the lowest DNL -0.290 against -0.288 LSB.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog rail and ground |
| VDDL | supply | 1.08 to 1.32 V | logic rail |
| VSSR | ground | 0 V | reference resistor return, joined to VSS outside the macro |
| VREF | input | 1.2 V | reference, gate input |
| IOUT | output | VDD - 1.2 V to VDD - 0.1 V | sinks 0 to 25.5 uA from the load |
| CLK, RST_N, PD, CODE[7:0] | input | VDDL | 8 MHz clock, reset, power-down, code sampled on the rising edge |
| READY | output | VDDL | code loaded, supply valid and reference regulating |

PD high or RST_N low clears the sequencer at once: every segment returns to DUMP, READY falls and the analog core powers down. When both are released, EN rises on the second clock edge and WAKE begins. The code loads, and READY rises, on the edge that ends eight WAKE periods (1.25 us after the release) if VDD_OK and BIAS_OK, each through its own two-flop synchroniser, are both high; otherwise WAKE starts again, precharge included, every eight periods. Either falling in RUN drops READY and returns to WAKE. RST_N does not reach the power-good filter, which lives in the VDD domain, so a reset pulse in RUN costs one ordinary wake-up, and PD need not be held during a supply ramp. With VREF at 0 READY never rises.

The supply monitor reports VDD valid 2.7 to 7.0 us after VDD passes 2.416 to 2.421 V, and invalid below 2.306 to 2.334 V (the `vdd_monitor` bench on a 1 ms ramp at tt, slow and fast, schematic cells, clean-clone CI run of 9469d4a). A collapse of VDD to about 1 V within 0.1 us in RUN can leave VDD_OK high, because the comparator's bipolars stop before its output falls; bias ready falls then, so READY does too (design review, P2). RST_N must be held low while VDDL comes up, or the sequencer starts from an unknown state.

## Use

The whole macro at the typical corner, with the sequencer co-simulated (function, wake, code step and active current):

    make macro

The project's tests (linearity, model, datasheet and flow-report code, layout checks, sequencer testbench), then the sign-off of every configuration in `signoff/`, side by side:

    make test && make signoff

Both commands build what they need first: the project's Python environment in `build/venv` (numpy, scipy, matplotlib, pytest and klayout from PyPI), the sequencer for co-simulation, and the drawn array with its extraction (`make layout` writes `build/layout/npn_array.gds` alone). `.ci/run` runs them from a clean clone. The sign-off is the machine's `signoff` command, which this project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`. The sign-off runs the sequencer through OpenROAD-flow-scripts (`make flow`, results in `build/flow`), which the machine keeps in `$FLOW_HOME`.

After `make signoff`, its run folder feeds the records:

    make datasheet DATASHEET_RUN_NAME="clean-clone CI run of <commit>"
    make model-record MODEL_RUN_NAME="clean-clone CI run of <commit>"
    make bench-times

The first writes the datasheet's tables and curves (`doc/datasheet.rst`), the second the model against the transistors' mismatch samples and against K (`doc/model_record.rst`), the third each bench's CPU time at tt (`doc/bench_times.rst`).

Records outside CI: `make crossings` runs each block's shortest bench at the corner crossings (ss at -40 C and 3.6 V, ff at 85 C and 2.7 V, typical transistors with worst-case passives at 85 C and 2.7 V, sf and fs at -40 and 85 C) into `build/crossings/results.rst`; `make ramp-100us` runs the whole macro on a 100 us supply ramp at the three corners; `make selft` runs the unary bench at tt with the npn13G2 self-heating node off (as built) and on. Their recorded runs are in `doc/crossings.rst`.

## Layout

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `npn_array.spice` is generated by `gen_npn_array.py` beside it; `zarva_ladder_core.spice` holds the core with its loop, group and pair lines and the monitor's enable as ports, and the closed core |
| layout/ | the klayout.db script that draws the npn array and the step that makes the project's own copy of its extraction |
| benches/ | ngspice decks, one a figure; `include/` holds the shared supplies, macro, load and co-simulation; `model/` the model's block benches (`mismatch.sp` generated by `gen_mismatch.py` beside it); `crossings.toml` and `run_crossings.py` serve `make crossings` |
| rtl/ | sequencer, its Icarus testbench and the d_cosim wrapper |
| flow/ | the sequencer's OpenROAD design configuration, SDC, run script and report reader |
| zarva_ladder/ | linearity measurement used by the benches' post scripts, the static-error model and its command bench |
| tests/ | pytest tests of the measurement, model, datasheet, flow-report and layout code; `cases/` holds inputs written here, `faults/` the planted faults |
| signoff/ | sign-off configurations, the project's copies of the locked limits, and the pending list |
| doc/ | datasheet and its script, design review, design notes, model record, crossing runs, bench CPU times, the drawn array's document, and `results_table.py`, which writes the results table above |

Tools used where they lie on the machine: ngspice 45 with d_cosim, Icarus Verilog, Yosys and OpenROAD through OpenROAD-flow-scripts, Magic, Netgen and KLayout (through `signoff`), and Python 3.
