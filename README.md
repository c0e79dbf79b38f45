# zarva-ladder

zarva-ladder is an 8-bit programmable reference current for the battery-charger section of a power-management chip on IHP SG13G2. It sinks 0 to 25.5 uA into a diode-connected load in 100 nA steps, from a 2.7 to 3.6 V analog rail and a 1.2 V logic rail, over -40 to 85 C. It is a hard macro with a power-down state and a sequenced wake-up, and it replaces the off-chip resistor, trimmed mirror and pin that each charger threshold used to need.

A two-stage op-amp forces the 1.2 V reference across a 375 kohm rppd resistor through an hv NMOS, and a cascoded hv PMOS mirror turns the 3.2 uA around into node A. An npn13G2 mirror with one emitter-follower beta helper copies it into a 3+5 segmented array of unit npn devices (seven unary segments of 32 units, binary bits of 1 to 16 units, K = 10 separately written npn13G2 per unit). A replica of the helper at the helper's own emitter current cancels its base current at node A. Every collector sits near 0.4 V under an hv NMOS cascode. Each segment is steered by an hv NMOS pair to IOUT or to DUMP, which a unity-gain buffer holds at the IOUT voltage. A SystemVerilog sequencer holds every segment on DUMP until the bias has started, then loads the code through the thermometer decode.

At wake-up a start bias that needs no loop current biases the op-amp at once, and during the first two clock periods a source follower pulls node A up to a two-VBE replica level that errs low, so the reference current only closes the last millivolts. A supply monitor and a 64-period count keep EN low until VDD has been valid for 8 us, so READY never rises during a supply ramp. The npn array is drawn by a script as a common-centroid matrix with a dummy ring, and every bench simulates its extracted netlist.

```
VREF -> vi_opamp -> MN -> rppd 375k          3.2 uA = VREF / R
  start_bias   cascoded PMOS 1:1 mirror -> node A -> npn_mirror (beta helper) -> BASE
               nodea_precharge, base_cancel -^            |                         |
                                   REF cascode <- npn_array (drawn): REF 32u, S0..S6 32u, B0..B4 1..16u
                                                              | cascodes (VCAS)
   vdd_monitor -> zarva_ladder_ctrl -> kit buffers -> steer[12] -> IOUT or DUMP
                                                  dump_buffer: DUMP follows IOUT
IOUT -> load: diode-connected hv PMOS 10u/2u plus 200 fF, to VDD
```

## Results

Every row of both configurations at each corner, from the last clean-clone CI run: `.ci/run` on commit 0517475, 2026-12-25, with an empty HOME on eight cores, which ended `SIGNOFF PASS` for `npn_array` and `SIGNOFF OPEN` for `zarva_ladder` (only the rows in `signoff/pending` open), exit 0, after 1,269 s. The netlist column is signoff's label: `layout` is the extracted npn array alone; `schematic` is the macro's hand-written cells with the extracted npn array in place (the project's own copy of its extraction, capacitance only), since every bench of the macro simulates the drawn array. Mismatch rows give the worst of 80 fixed-seed samples (40 at -40 C and 40 at 85 C, typical process, 2.7 V); the dump loop gives the worst of codes 0, 128 and 255; crossing rows give their one place. Empty cells are corners that a row does not run; `no figure` rows are in `signoff/pending`. The table is written by `doc/results_table.py` from the run's `values.csv` files.

| Row | Limit | tt | slow | fast | other places, worst (count) | netlist |
|---|---|---|---|---|---|---|
| array_dnl | at most 0.5 LSB | 0.0003 | 0.0004 | 0.0003 |  | layout |
| dnl | at most 0.5 LSB | 0.0007 | 0.0006 | 0.0017 |  | schematic |
| dnl_mismatch | at least -0.9 LSB |  |  |  | -0.69 (80) | schematic |
| monotonic_mismatch | at least 0 nA |  |  |  | 31.71 (80) | schematic |
| unary | at most 1.0 % | 0.0309 | 0.1787 | 0.1123 |  | schematic |
| wake | at most 2.0 us | 1.339 | 1.341 | 1.337 |  | schematic |
| step | at most 100 ns | 20.64 | 20.96 | 21.74 |  | schematic |
| pd_current | at most 50 nA | 1.514 | 1.212 | 7.516 |  | schematic |
| active_current | at most 150 uA | 136.7 |  |  |  | schematic |
| function_typical | at least 97 and at most 103 nA | 100.1 |  |  |  | schematic |
| function_corners | at most 1.0 LSB | 0.0167 | 0.0153 | 0.0272 |  | schematic |
| vi_loop_pm | at least 45 deg | 73.45 | 76.04 | 67.87 |  | schematic |
| mirror_loop_pm | at least 45 deg | 58.34 | 61.89 | 55.6 |  | schematic |
| dump_loop_pm | at least 45 deg | 117 (3) | 122.6 (3) | 111.6 (3) |  | schematic |
| startup | at most 10 us | 0.2032 | 0.2922 | 0.1615 |  | schematic |
| model_inl | at most 0.1 LSB |  |  |  |  | no figure |
| model_yield | at least 99 % |  |  |  |  | no figure |
| code128_drift | at most 1.5 % | 1.054 |  |  |  | schematic |
| logic_bench | at most 0 failures | 0 |  |  |  | configured |
| logic_reset | at most 0 outputs | 0 |  |  |  | configured |
| flow_violations | at most 0 violations |  |  |  |  | no figure |
| flow_setup_slack | at least 0 ns |  |  |  |  | no figure |
| flow_hold_slack | at least 0 ns |  |  |  |  | no figure |
| function_slow_high_supply | at most 1.0 LSB |  |  |  | 0.0175 | schematic |
| wake_slow_high_supply | at most 2.0 us |  |  |  | 1.333 | schematic |
| wake_fast_low_supply | at most 2.0 us |  |  |  | 1.34 | schematic |
| ready_after_supply | at least 0 us | 2.889 | 5.136 | 1.886 |  | schematic |
| pd_rail_order_current | at most 1 uA | 0.006625 | 0.005661 | 0.01314 |  | schematic |
| pd_rail_order_output | at most 10 nA | 6.095 | 5.176 | 6.614 |  | schematic |
| step_slow_high_supply | at most 100 ns |  |  |  | 20.33 | schematic |
| unary_slow_hot | at most 1.0 % |  |  |  | 0.1055 | schematic |
| pd_slow_high_supply | at most 50 nA |  |  |  | 1.235 | schematic |
| vdd_monitor_trip | at least 2.2 and at most 2.65 V | 2.511 | 2.524 | 2.493 |  | schematic |

The same run caught both planted faults: with the beta helper's collector patched back onto VDD, `unary` failed at every corner (3.39 to 125.8 %, against 1 %); with one B4 unit moved onto S3's collector line in a copy of the layout script, LVS failed (S3 with 330 emitters in the layout against 320 in the schematic, B4 with 150 against 160).

The plan's wake-up budget of 1.6 us is met at the three corners and the two kept crossing rows (1.333 to 1.341 us) and at the seven corner crossings of `make crossings` at ca1f777 (1.324 to 1.411 us, `doc/crossings.rst`). The plan's share for node A within 10 mV and the base line within 1 mV, 0.85 us after PD release, is exceeded: node A at slow (0.895 us) and at three hot crossings (up to 0.979 us), where the precharge ends farthest low, and the base line at every corner of the CI run (0.861 to 1.072 us). The output's fast settling after the code load makes up for it, and the share is listed in `signoff/pending`. The CI run's parts and each bench's CPU time are in `doc/bench_times.rst`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog rail and ground |
| VDDL | supply | 1.08 to 1.32 V | logic rail |
| VSSR | ground | 0 V | reference resistor return, joined to VSS outside the macro |
| VREF | input | 1.2 V | reference, gate input |
| IOUT | output | VDD - 1.2 V to VDD - 0.1 V | sinks 0 to 25.5 uA from the load |
| CLK, RST_N, PD, CODE[7:0] | input | VDDL | 8 MHz clock, reset, power-down, code sampled on the rising edge |
| READY | output | VDDL | code loaded after wake-up |

An internal monitor reports VDD valid above 2.43 to 2.59 V with VREF settled (the `vdd_monitor` bench on the schematic: 2.49 to 2.52 V at the three corners in the CI run of 0517475, 2.43 to 2.59 V at the seven crossings in `make crossings` at ca1f777), and the sequencer holds EN low until VDD has been valid for 64 clock periods (8 us), so PD need not be held during a supply ramp. The count restarts when RST_N is asserted: the first PD release after reset wakes in at most 2 us only when it comes at least 8.5 us after RST_N rises. The monitor compares VDD with VREF, so while VREF itself is still ramping it may report VDD valid early, and READY is then held by the 8 us count alone. A VDD dip is seen only below about 0.3 V.

## Use

The whole macro at the typical corner, with the sequencer co-simulated (function, wake, code step and active current):

    make macro

The project's tests (linearity code, layout checks, sequencer testbench), then the sign-off of every configuration in `signoff/`:

    make test && make signoff

Both commands build what they need first: the project's Python environment in `build/venv` (numpy, scipy, pytest and klayout from PyPI), the sequencer for co-simulation, and the drawn array with its extraction (`make layout` writes `build/layout/npn_array.gds` alone). `.ci/run` does both from a clean clone. The sign-off is the machine's `signoff` command, which this project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failed item is listed in `signoff/pending`.

Each block's shortest bench at the corner crossings (ss at -40 C and 3.6 V, ff at 85 C and 2.7 V, typical transistors with worst-case passives at 85 C and 2.7 V, sf and fs at -40 and 85 C) runs outside CI:

    make crossings

Its table goes to `build/crossings/results.rst`; the recorded runs are in `doc/crossings.rst`.

Two more records outside CI: `make selft` runs the unary bench at tt with the npn13G2 self-heating node off (as built) and on, and `make bench-times`, after `make signoff`, runs each bench's tt folder again and prints its CPU time (`doc/bench_times.rst`).

## Layout

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `npn_array.spice` is generated by `gen_npn_array.py` beside it; `zarva_ladder_core.spice` holds the core with its loop and group lines as ports and the closed core |
| layout/ | the klayout.db script that draws the npn array, the step that makes the project's own copy of its extraction, and the PNG script |
| benches/ | ngspice decks, one a figure; `include/` holds the shared supplies, macro, load and co-simulation; `blocks/` holds block benches that no row uses; `crossings.toml` and `run_crossings.py` serve `make crossings` |
| rtl/ | sequencer, its Icarus testbench and the d_cosim wrapper |
| zarva_ladder/ | linearity measurement used by the benches' post scripts |
| tests/ | pytest tests of the measurement and layout code; `cases/` holds inputs written here, `faults/` the planted faults |
| signoff/ | sign-off configurations, the project's copies of the locked limits, and the pending list |
| doc/ | design review, design notes, crossing runs, bench CPU times, the drawn array's picture with its area and extracted capacitances (`array_layout.rst`, table written by `array_table.py`), and `results_table.py`, which writes the results table above |

Tools used where they lie on the machine: ngspice 45 with d_cosim, Icarus Verilog, Magic, Netgen and KLayout (through `signoff`), and Python 3.
