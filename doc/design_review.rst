Design review
=============

The plan was reviewed before design work, and a second reading of the plan
and the specification added cases S1 and S2. Each row names the failing case,
its severity, the fix (or the reason for none) and the bench and figure of
this repository that covers it. Rows whose test is not built yet point to
their entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Beta-helper collector on VDD: VCE of 2.0 to 3.2 V against a BVCEO near
       1.6 V; avalanche reverses the helper's base current into node A and
       puts every segment 4 to 12 % high.
     - blocks unary, function_typical
     - Helper collector on VDDL (``npn_mirror``), and the base-current
       replica's collector under a cascode gated one diode above its base
       (``base_cancel``). In RUN no npn sees more than 0.5 V of VCB, and
       through a wake-up from the unpowered state, a power-down and a second
       wake-up none conducts at more than 1.6 V of VCE.
     - ``unary`` at all corners (``helper_vcb_v``, ``helper_ib_na``,
       ``replica_vcb_v``), ``npn_vce`` at all corners (``vce_max_v``,
       ``vcb_run_max_v``), ``function`` at tt, ``drift``
   * - R2
     - Node A precharged from VDDL lands 0.36 V low at slow and 0.29 V high
       at fast; the registers add 1.6 us before the analog chain settles.
     - risks wake
     - No power-down hold of node A (pulled to VSS). The sequencer's PRE
       output adds five reference currents into node A for three periods,
       starting four periods after EN, once the reference runs. EN comes
       straight from the synchroniser; the controls load on the edge that
       ends WAKE (ten periods). A 12.8 uA helper sink pulls the base line
       down after the precharge.
     - ``wake`` at all corners, PD released 2 ns after a clock edge
       (``nodea_release_v``, ``base_release_v`` against their finals)
   * - R3
     - Uncascoded 1:1 PMOS mirror: the drains differ by up to 1.7 V, 0.3 to
       0.7 % ratio error.
     - risks unary
     - Both sides cascoded, wide-swing bias from a resistor that tracks the
       reference resistor (``vi_stage``).
     - ``unary`` (``mirror_ratio_error_pct``), ``vi_loop``
       (``mirror_error_pct``), ``drift``
   * - R4
     - npn13G2 defaults to self-heating, whose thermal node stalls at zero
       current and in the cold.
     - risks wake, startup
     - ``selft=0`` on every npn13G2 instance (a few nW a device).
     - ``wake`` and ``startup`` complete at slow. ``make selft``: unary at tt
       0.030884 % with selft 0 and 0.032412 % with selft 1
       (``doc/crossings.rst``).
   * - R5
     - K = 8 units per LSB gives a 0.4 % chance per part of a DNL below
       -0.9 LSB.
     - risks dnl_mismatch
     - K = 10, 2,870 separately written npn13G2 (``cells/gen_npn_array.py``).
     - ``dnl`` with 40 fixed-seed samples at 2.7 V, -40 and 85 C; the
       model's yield is not built yet.
   * - R6
     - The CI budget did not add up.
     - degrades the CI aim
     - CPU of every bench kept in ``doc/bench_times.rst``; one timed CI run.
     - ``doc/bench_times.rst``
   * - R7
     - At low codes the load runs in weak inversion: code 1 after code 0
       needs 1 to 2 us, and IOUT rises to VDD - 0.1 V at code 0.
     - risks function_corners, dump_loop
     - Function pattern holds code 1 for 3 us; the dump buffer's output PMOS
       carries 26.5 uA at 0.1 V of VSD.
     - ``function`` (``code_1_at_1us``), ``dump_loop`` at code 0; at fast
       the loop gain there stays 19 dB below unity, so that case has no
       crossing and no margin to print
   * - R8
     - VCAS clamped to VDDL in power-down leaves the collectors at 0.8 to
       1.3 V.
     - degrades wake margin
     - VCAS is pulled to VSS in power-down, so the cascodes are off and the
       collectors sit near VSS.
     - ``pd`` and ``wake`` (``collector_max_v``): at most 5 mV in power-down;
       up to 0.69 V at slow during wake-up, while VCAS rises ahead of the
       base line and no collector carries current
   * - R9
     - With VDDL absent a cross-coupled shifter keeps a random state, so EN
       may resolve high.
     - degrades margin
     - EN shifter is a ratioed stage with no latch (``en_shifter``): with IN
       low or VDDL absent it resolves low. Steering is gated with EN in the
       VDD domain (``steer``).
     - ``pd_rails`` (rows ``pd_rail_order_current`` and
       ``pd_rail_order_output``): each rail ramped while the other is at 0,
       the steering latches forced both ways by ``.ic``
   * - R10
     - The MN body effect puts its gate near 2.4 V at 2.7 V, slow.
     - degrades margin
     - MN 40u/1u in weak inversion; the op-amp output reaches VDD at slow.
     - ``vi_loop`` and ``startup`` (``opamp_out_max_v``): the output reaches
       2.7 V at slow, where the gate settles near 2.2 V
   * - S1
     - With VDDL, CLK and RST_N valid and PD low during a VDD ramp, the
       sequencer reaches RUN while VDD is near 0.3 V and raises READY before
       the bias is up.
     - degrades the pin contract
     - Closed by R12: the sequencer takes VDD_OK from ``vdd_monitor``
       through its own synchroniser and a 64-period power-good count, so PD
       need not be held during a ramp.
     - ``supply_ramp`` (row ``ready_after_supply``), ``vdd_monitor``
   * - S2
     - Holding node A precharged in power-down turns the helper on, and the
       alternative had no control signal.
     - risks wake
     - The hold is dropped; node A is pulled to VSS in power-down. The
       sequencer drives PRE, level-shifted to ``vi_stage``'s PREB.
     - ``wake``; ``pd`` prints the VDDL current (``ivddl_na``)

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms: the wake bench at slow
with its inner nodes saved, the clean-clone CI logs, every cell and bench, and
runs at corner crossings. Each row was seen in a simulation or in the files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Wake at slow took 2.88 us: the op-amp biased from the loop's own
       current started late, the precharge pulse (five copies of a reference
       still starting) under-delivered at slow and over-delivered at tt and
       fast, and the lead network's slow mode was 145 ns.
     - blocks wake
     - Start bias that needs no loop current (``start_bias``) for the op-amp
       and the precharge; node A precharged by a source follower to a
       replica level that errs low (``nodea_precharge``), during PRE from EN;
       lead network retuned; WAKE_CYCLES 8; VCAS replica at 17.6 uA with a
       3 pF bypass, so the code load's kick on VCAS does not ring the base
       line (design notes, "Wake-up over the plan's 1.6 us at hot
       crossings").
     - ``wake`` at every corner, printing each phase; rows
       ``wake_slow_high_supply`` and ``wake_fast_low_supply``; ``make
       crossings`` at ca1f777 (``doc/crossings.rst``, schematic cells with
       the extracted array): 1.324 to 1.411 us, within the plan's 1.6 us;
       the clean-clone CI run of 6f3ec42: 1.333 to 1.341 us at the three
       corners and both rows. The share of node A and the base line (0.6 us
       after EN) is exceeded: node A at slow (0.895 us after PD release) and
       at three hot crossings (up to 0.979 us), the base line within 1 mV at
       every corner of that run (0.861 to 1.072 us); listed in
       ``signoff/pending``
   * - R12
     - READY rose 8.6 us before the end of a 10 us VDD ramp with PD low.
     - degrades the pin contract
     - ``vdd_monitor`` (trip 2.43 to 2.59 V over the corners and crossings
       with VREF settled) and a 64-period power-good count in the sequencer,
       which holds EN until VDD has been valid for 8 us.
     - ``supply_ramp`` (``ready_after_supply``), ``vdd_monitor``
       (``vdd_monitor_trip``), the sequencer testbench
   * - R13
     - The unary error was the helper's base current: 0.51 % at tt, 1.29 %
       at tt process with wcs bipolars, 85 C and 2.7 V.
     - blocks unary at a crossing
     - Replica of the helper at its emitter current whose base current is
       mirrored into node A (``base_cancel``).
     - ``unary`` at every corner; row ``unary_slow_hot``
   * - R14
     - The start-up bench could not see a slow start: EN followed the ramp
       and node A was an ideal source.
     - false figure on startup
     - The bench ramps VDD with EN low, then releases EN with the whole core
       as node A's load, and times from the EN edge. The ramp with EN high
       was printed (``ramp_settle_us``) until the sequencer raised EN from
       the release synchroniser alone; since then it is the ``supply_ramp``
       bench's case, the whole macro with EN high through a 10 us ramp.
     - ``startup`` at every corner
   * - R15
     - The level shifter was ratioed against VDD: 76 ns for the 127 to 128
       step at ss, -40 C, 3.6 V, VDDL 1.08 V.
     - risks step
     - See ``level_shifter``: no PMOS ratio fights the rising edge.
     - ``step`` at every corner; rows ``step_slow_high_supply`` and
       ``function_slow_high_supply``
   * - R16
     - unary and the loop benches simulated a second copy of the core's
       wiring.
     - degrades every figure's meaning
     - One netlist: ``zarva_ladder_core_open`` carries the loop and group
       lines as ports, and ``zarva_ladder_core`` is an instance of it with
       those ports joined.
     - every bench of the macro includes ``cells/zarva_ladder_core.spice``;
       the array configuration's bench drives the array alone and wires its
       reference, mirror and cascodes itself, and fell behind once (design
       notes, "Array bench behind the start bias")
   * - R17
     - CI took 58 minutes; the 83 dnl runs were two thirds of it.
     - degrades the CI aim
     - The dnl bench reads all twelve group currents at one operating point
       through ammeters on the group lines and checks the output current at
       code 127 against their sum (``steering_error_lsb``).
     - ``doc/bench_times.rst``: dnl 16.8 CPU s at tt (``make
       bench-times`` on the folders of the CI run of a4d63ae); the
       clean-clone CI runs of 6f3ec42 and 0517475 took 1,252 and 1,269 s,
       within the aim (1,874 s on ab02aaa, 74 s over)

Reading of the plan's changes
-----------------------------

The plan's changes after the first landing and the array plan were read once
each by an independent reviewer, given only the specification and the changed
plan, before they were built. R18 to R22 come from the reading of the plan's
sections; W1 to W7 from the reading of the concrete wake-up path, and A1 to A6
from the reading of the concrete array plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The extracted array as signoff writes it has the kit's default
       selft=1 on every npn13G2 and keeps the all-VSS dummies.
     - risks every extracted row at slow
     - The project's own copy of the extraction with selft=0 added and the
       dummies dropped (``layout/extracted_array.py``), with a test.
     - ``tests/test_array_extraction.py``; extracted rows at slow
   * - R19
     - BASE within 1 mV is a 5 % current error at -40 C; the milestone must
       be 0.1 mV, and the slow mode at most 60 ns.
     - risks wake
     - Milestone at 0.1 mV beside the plan's 1 mV; lead network retuned.
     - ``wake`` (``base_01mv_us`` and ``base_1mv_us``; at slow the base line
       is 0.25 mV from final at the code load, so only the 1 mV milestone
       is printed there), ``mirror_loop``
   * - R20
     - A base-current cancellation mirror at 15 to 40 nA is slow to wake if
       its gate rests at VDD; a replica collector on VDD at node-A base level
       adds avalanche current.
     - risks wake and unary
     - The cancellation gate is pulled to VSS in power-down and rises within
       tens of ns; the replica's VCB is the VSG of a wide diode PMOS.
     - ``wake``, ``unary`` and ``unary_slow_hot``
   * - R21
     - Row wiring over 54 rows gives 1.3 to 6.9 pF on a group line, against
       0.1 pF assumed on C_REF.
     - degrades mirror loop margin
     - The layout script prints each net's wire capacitance; C_REF and BASE
       get their own spacing.
     - ``mirror_loop`` and ``wake`` at slow on the extracted array
   * - R22
     - One device moved from B4 to S3 shifts 0.1 LSB, which array_dnl cannot
       see; a broken pair that keeps counts is seen by nothing.
     - degrades the layout's verification
     - The layout script prints each group's centroid offset and second
       moment, and a test fails an off-centre group; the planted layout fault
       moves a whole unit.
     - ``tests/test_npn_array_layout.py``; the layout fault
   * - W1
     - A long PMOS diode at 15 to 40 nA runs at 0.62 to 0.98 V of VSG, so the
       replica's VCB is high enough for avalanche to lower its base current
       (0.48 % residual at ss, wcs, 85 C, 2.7 V).
     - degrades unary
     - Wide, short diode PMOS in ``base_cancel``.
     - ``unary`` and ``unary_slow_hot``
   * - W2
     - A matched precharge follower still sources its replica current at the
       replica level, so node A ends 5 to 27 mV high, and the start-bias
       spread moves the replica by 28 to 43 mV.
     - risks the node-A and BASE milestones
     - Replica offset low on purpose; follower no larger than the replica
       device.
     - ``wake`` (node A and BASE at the end of PRE)
   * - W3
     - With WAKE_CYCLES 10 the code loads 1.5 us after release.
     - degrades wake margin
     - WAKE_CYCLES 8.
     - ``wake`` (``load_us``), the sequencer testbench
   * - W4
     - BASE within 0.1 mV needs the reference within 0.3 to 0.5 %, not 1 %.
     - degrades the budget's validity
     - The wake bench prints the reference within 0.3 % as well.
     - ``wake`` (``iref_03pct_us``)
   * - W5
     - With EN free to rise during a ramp, PRE runs while VDD is near 0.1 V;
       a low monitor threshold lets READY rise below 2.7 V on slow ramps.
     - risks READY while the block cannot work
     - EN is held until the power-good count completes; the monitor's trip
       point sits between 2.43 and 2.59 V with VREF settled. READY can still
       rise below 2.7 V on a ramp slower than 8 us from the trip point to
       2.7 V, or while VREF is still ramping; the pin table says so.
     - ``supply_ramp``, ``vdd_monitor``
   * - W6
     - RST_N clears the power-good count, so the first wake after reset waits
       up to 8.5 us for it.
     - risks wake after reset
     - Kept: the count guards the first power-up; the pin table asks for
       8.5 us between RST_N and the first PD release.
     - the sequencer testbench (reset with PD high, then release)
   * - W7
     - The cancellation mirror's output PMOS conducts microamperes in
       power-down if only the diode leg is switched.
     - blocks pd_current
     - Both legs behind the EN switch; the gate pulled to VSS.
     - ``pd`` and ``pd_rails``
   * - A1
     - A tie ring only around the array leaves the centre 188 um from a
       substrate tie; the kit cell's own ring is not contacted.
     - blocks LU.b
     - Every cell's ring contacted to VSS under a Metal1 VSS line.
     - the layout script's tie distance and the kit's DRC through signoff
   * - A2
     - Magic names the layout cell's subcircuit npn13G2, which replaces the
       kit's model in ngspice.
     - blocks every extracted row
     - The kit cell is copied under a name of the project's own.
     - ``array`` bench on the extracted netlist
   * - A3
     - Thirteen collector lines, BASE and VSS do not fit a row on Metal1 and
       Metal2; a BASE line through a dummy's base shorts it.
     - blocks the wiring as planned
     - Collector lines on Metal3, straps on Metal4, BASE routed around dummies.
     - DRC and LVS through signoff; layout test (no dummy on BASE)
   * - A4
     - LVS may pass the planted fault on properties alone.
     - risks the layout fault's catch
     - The fault moves a whole unit (10 devices), and LVS must match with no
       property error; signoff's extraction refuses a layout that fails LVS,
       so the fault is aimed at the lvs check.
     - ``signoff run signoff/npn_array.toml`` (fault entry, caught by lvs)
   * - A5
     - 3,136 emitters against the kit's recommended 4,000 a chip.
     - risks chip-level DRC
     - Stated in the README (3,136 in the array, about 3,180 in the macro);
       the kit's deck runs the rule on the block alone and does not flag it.
     - kit DRC through ``signoff run signoff/npn_array.toml``
   * - A6
     - A transient of the extracted array costs about 42 ms a time point.
     - risks the CI aim
     - The array and dnl benches are single operating points.
     - ``doc/bench_times.rst``

Review of the second landing
----------------------------

The second landing was read as netlists and waveforms: a clean-clone CI run,
the wake bench at slow and fast with its inner nodes saved, one independent
reading of every cell, bench, the sequencer and the extraction step, and runs
at five further corner crossings. Each row was seen in a simulation or in the
files.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The dnl bench read the group currents between the cascodes and the
       steering pairs, so a pair with IOUT and DUMP exchanged left dnl at
       0.0007 LSB while the output was 16 LSB off.
     - false figure on dnl
     - Every pair's output and dump drains are ports of the open core; the
       dnl bench reads both at codes 31 and 224, where every group is once
       on and once off, and forms every code from what reaches IOUT.
     - ``dnl`` at every corner (``output_share_min``,
       ``off_output_max_na``); planted fault
       ``tests/faults/binary_pair_exchanged.patch`` (B3), caught by ``dnl``
   * - R24
     - The unary row is a corner row on nominal netlists; a real part's
       segment is often more than 1 % from the reference before any trim.
     - degrades the datasheet's truth
     - The row stays, on nominal netlists at the corners. The datasheet says
       that with mismatch, most parts have a unary segment more than 1 % from
       the reference current, because the reference path's mismatch is
       common to every segment and to full scale. It gives no mismatch
       figure for it, since the model draws the npn array's mismatch alone.
     - ``unary`` at every corner; datasheet
   * - R25
     - The supply monitor tripped on VDD - VREF, so with VREF ramped with VDD
       it reported VDD valid near 0.7 V.
     - breaks the pin contract
     - A bandgap comparator on a resistor divider of VDD, which needs no VREF,
       with hysteresis, and a bias-ready detector (``vdd_monitor``,
       ``bias_ready``); the sequencer waits in WAKE for both.
     - ``vdd_monitor`` (``vdd_monitor_trip`` and 40 mismatch samples),
       ``monitor_ramp`` and ``monitor_ramp_slow`` (100 us and 1 ms ramps with
       VREF alongside), ``supply_ramp`` (10 us, whole macro), ``vref_zero``
   * - R26
     - RST_N cleared the power-good count: one period of reset in RUN cost
       about 9.5 us, and PD released with RST_N about 9.6 us.
     - degrades wake
     - The filter is an RC in the VDD domain; RST_N clears all of the logic.
     - ``wake_cases`` (rows ``wake_reset_in_run`` and
       ``wake_pd_with_reset``); the sequencer testbench
   * - R27
     - 162 uA from both rails at tt against 150 uA.
     - fails active_current
     - The start bias falls to a trickle once BOOST ends; VCAS from four
       reference units alone; the base-current replica at a quarter of the
       helper's current; the helper sink at one and a half reference units
       (19.2 uA) in place of two.
     - ``active`` at tt (``supply_ua``, both rails); ``mirror_loop`` at every
       corner
   * - R28
     - wake and step judged against a fixed 100 nA and 50 nA; the dump loop
       had a margin at code 0 only with a 100 Gohm shunt.
     - degrades wake and step
     - Both benches judge against the corner's own LSB (the reference
       current over 32); the dump-loop bench has no shunt and says so where
       code 0 has no crossing.
     - ``wake``, ``step`` (``lsb_na``); ``dump_loop``
   * - R29
     - A test asserted the tie distance against LU.b, which signoff's drc
       judges; the layout picture showed only the Metal3 tracks.
     - degrades the layout's documents
     - The assertion is dropped (the layout script still prints the figure);
       a placement map with each group in its own colour.
     - pytest; the datasheet's placement map
   * - R30
     - ``benches/blocks/`` held benches that no row ran; ``.ci/run`` ran the
       configurations itself.
     - degrades the tree
     - The folder is gone; ``make signoff`` runs the configurations side by
       side, and ``.ci/run`` calls ``make test && make signoff``.
     - the tree; the clean-clone CI run

Reading of the plan's changes after the second landing
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - With the start bias off after WAKE, a VREF dip in RUN leaves the loop
       dead while READY stays high.
     - breaks start-up in RUN
     - The start bias keeps a trickle into the op-amp in RUN, which is also
       bias ready's VREF-free current; bias ready falling drops READY and
       returns to WAKE, where BOOST and PRE run again.
     - ``wake_cases`` (rows ``vref_dip_ready_drop`` and
       ``vref_dip_recovery``)
   * - R32
     - Taking the start bias out of the VCAS replica on the code-load edge
       would drop every collector by about 0.12 V.
     - risks wake
     - VCAS from reference units alone in WAKE and RUN; the start bias adds
       to it during PRE only, six periods before the load.
     - ``wake`` (``vcas_boost_end_mv``, ``vcas_load_mv``); ``unary`` and
       ``dnl`` in the RUN state
   * - R33
     - With the count no longer cleared by RST_N and VDD up before VDDL,
       nothing clears the count.
     - breaks the reset test
     - The filter is in the VDD domain; the sequencer has no count.
     - the sequencer testbench (reset with VDD_OK high from time 0);
       ``pd_rails``
   * - R34
     - The budgets: 100 uA cannot be promised; a quarter-area helper cannot
       be drawn; an accurate monitor running in power-down needs about
       0.3 Gohm; every new case on the whole macro adds CPU.
     - degrades active, pd and CI
     - 115 uA with an aim of 100; the replica at a quarter current on one
       emitter; the accurate comparator powered only while EN is high, the
       nanoampere comparator holding the filter in power-down; the whole
       macro on the 100 us ramp as a make target, the monitor with the
       sequencer alone in CI.
     - ``active``; ``pd``; ``doc/bench_times.rst``
   * - R35
     - The model's agreement at tt is met by any model.
     - degrades the model's proof
     - The row stays; a record outside CI compares the model's carry sigma
       and lowest-DNL distribution with the 80 transistor samples; the
       mismatch bench fails when its spread is not one draw per device.
     - ``make model-record`` (``doc/model_record.rst``); ``model``

Reading of the circuit changes
------------------------------

The circuit plan for the changes above (the bandgap supply monitor, its
filter, bias ready, the start bias's trickle, the VCAS replica, the quarter
replica, the sequencer) was read once by an independent reviewer, given only
the specification and the changed plan, before it was built. The reviewer
worked by hand from the kit's model cards. Rows P1 to P9 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A 0.2 us VREF dip in RUN never reached the logic: the reference copy
       fell below its start-bias threshold late, and the open drain to VDDL
       took 0.3 to 4 us to rise.
     - blocks a row
     - Bias ready trips at 40 to 65 % of the reference instead of 25 to
       50 %, its output is stretched (about 0.2 us) so a short loss reaches
       the logic, and both outputs reach VDDL through an inverter that drives
       both ways.
     - ``wake_cases`` at every corner (``vref_dip_ready_drop``)
   * - P2
     - A VDD collapse to 1 V within 0.1 us in RUN: the comparator's tap
       follows VDD at once, its bipolars stop, and C2 keeps reporting valid.
     - degrades the pin contract
     - Partly fixed: bias ready sees the collapse (the start-bias pull-up
       still works at 1 V) and READY falls; VDD_OK itself may stay high
       through such a dip, because no current that needs no bipolar can pull
       C2 down fast at 1 V. Not covered by a row.
     - none; written in the datasheet's pin contract
   * - P3
     - With the tap overshooting at EN, a VDD between about 2.0 V and the
       trip reads valid for up to 1 us after PD is released.
     - degrades the pin contract
     - Not fixed in the comparator: the tap starts above its value so the
       comparator is valid within 80 to 560 ns at the corners. The sequencer
       loads the code only at the eighth WAKE period with both inputs
       synchronised, 1 us after EN, by which time the overshoot has decayed.
     - none beyond ``wake``; the case needs PD released during a supply sag
   * - P4
     - The open drain and weak pull-up to VDDL made VDD_OK and BIAS_OK fall
       in 0.15 to 4 us, and VDD_OK read valid while VDDL rose with VDD
       absent.
     - degrades the pin contract
     - An hv inverter on VDDL with its gates at VDD level, which drives the
       logic input both ways and reads not valid with VDD absent.
     - ``wake_cases``, ``pd_rails``; sequencer testbench
   * - P5
     - A bias ready that rises after the WAKE count has expired loaded the
       code at once, with node A, VCAS and the base line not precharged.
     - degrades the pin contract
     - A WAKE that ends without both inputs starts again, PRE and BOOST
       included, every eight periods.
     - sequencer testbench ("bias ready late"); ``vref_zero``
   * - P6
     - The start bias's op-amp share dropping on the code-load edge kicks
       the reference by about 5 %.
     - degrades margin
     - A BOOST output of the sequencer drops the share three periods before
       the load, and the start bias follows BOOST, not READY.
     - ``wake`` (``iref_1pct_us``, ``settle_us``) at every corner and kept
       crossing
   * - P7
     - The monitor's bipolars see 2 to 2.5 V of VCE at 3.6 V, beyond the
       card's fitted range, against the rule of at most 0.5 V of VCB.
     - degrades margin
     - hv NMOS cascodes on both collectors from a tap near 0.72 VDD, and a
       clamp on C2 so the cascode stays out of triode.
     - ``vdd_monitor`` at every corner
   * - P8
     - The trip did not follow from the listed values; the 2u/2u mirror
       added about 19 mV of sigma.
     - degrades margin
     - The divider and R_t set by simulation (trip 2.40 V rising, 2.34 V
       falling in DC at tt); the mirror at 3u/3u.
     - ``vdd_monitor`` and its 40 mismatch samples
       (``vdd_monitor_trip_mismatch``)
   * - P9
     - The budget summed to about 114 to 117 uA against 115.
     - degrades margin
     - The monitor's default pull-down branch at 10 Mohm; the helper sink at
       one and a half reference units.
     - ``active`` at tt

Reading of the monitor's off-state pull-downs
---------------------------------------------

The two pull-downs that hold the comparator's collectors at VSS while it is off
(design notes, "Mismatch operating points and the monitor's off state") were
read once by an independent reviewer, given only the specification and the
monitor's netlist, before the sign-off run that carries them. The reviewer
worked by hand from the netlist and ran nothing; rows P10 to P12 are its
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P10
     - In power-down, VDD reaches k1 through the mirror-off switch and the
       off cascode, so the k1 pull-down adds the cascode's off current,
       estimated at 0.05 to 1 nA at fast and 85 C; the clamp XMKC already
       leaks about 16 times that.
     - degrades margin
     - None: the power-down row has its margin (50 nA).
     - ``pd`` at every corner and ``pd_slow_high_supply``; ``pd`` at tt read
       1.488 nA from VDD against 1.510 nA before (one run of the bench alone)
   * - P11
     - On entering power-down the pull-downs turn on before the divider
       switch opens, and while the cascode gate decays (0.1 to 2 us) current
       flows from VDD through the mirror and the cascode into them, estimated
       at tens of microamperes for about 100 ns.
     - degrades margin
     - None: the clamp path already has this shape, and the power-down row
       is a steady-state figure.
     - none; ``pd`` holds PD from the start of its ramp, so it does not see
       the entry
   * - P12
     - The logic of ``off`` (NOR of EN and the settling blank), the trip and
       hysteresis, the start after EN and shorts in power-down.
     - none found
     - None.
     - ``vdd_monitor`` (trip 2.4171 V at tt against 2.4171 V before, one run
       of the bench alone), ``wake``

Reading of the replica's collector cascode
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P13
     - Replica collector on VDD: 3.19 V of VCE after EN rises.
     - breaks npn rating
     - Cascode gated one NMOS diode above the base. An independent reading
       found only XMS's slim margin at slow.
     - ``npn_vce``, every corner
