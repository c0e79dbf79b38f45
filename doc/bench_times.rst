Bench run times
===============

CPU time of each bench's run at tt, from ``make bench-times``
(``benches/time_benches.py``) on 2026-12-25: every run folder that the
clean-clone CI run of commit 9469d4a left at tt was run again as signoff ran
it, five at a time, with the three ngspice runs of ``make ramp-100us``
running beside them (and, for the last 3 minutes, ``make crossings``), and each ngspice process's user and system time read
with ``wait4``. Schematic cells with the extracted npn array. The model's and
the flow's commands are not decks and are not run again: their figures, from
the CI run itself, follow the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
     - Runs in one CI run
   * - supply_ramp
     - 555.1
     - 3 corners (10 us ramp)
   * - wake_cases
     - 267.6
     - 3 corners
   * - drift
     - 240.1
     - tt
   * - function
     - 183.7
     - 3 corners, 1 crossing row
   * - monitor_ramp_slow
     - 169.2
     - 3 corners (1 ms ramp)
   * - startup
     - 132.2
     - 3 corners
   * - dump_loop
     - 130.7
     - 3 corners
   * - wake
     - 117.5
     - 3 corners, 2 crossing rows
   * - pd_rails
     - 112.4
     - 3 corners, 2 rail orders each
   * - mirror_loop
     - 76.5
     - 3 corners
   * - step
     - 47.4
     - 3 corners, 1 crossing row
   * - dnl
     - 39.9
     - 3 corners and 80 mismatch samples
   * - unary
     - 24.8
     - 3 corners, 1 crossing row
   * - active
     - 22.8
     - tt
   * - pd
     - 19.4
     - 3 corners, 1 crossing row
   * - monitor_ramp
     - 16.6
     - 3 corners (100 us ramp)
   * - vref_zero
     - 11.2
     - 3 corners
   * - vdd_monitor
     - 8.0
     - 3 corners and 40 mismatch samples
   * - vi_loop
     - 4.5
     - 3 corners

The model's command printed 107 s of CPU at tt and 103 s at tt with 2.7 V
(ngspice and its 10,000 draws together), against its budget of 5 CPU minutes;
the flow's command, the OpenROAD flow at slow and fast and the routed
netlist's testbench in Icarus, took 76 s from its folder to its log, against
its budget of 10 CPU minutes. The dnl bench takes 39.9 s at tt, two
gmin-stepped operating points of the whole core (codes 31 and 224); its 80
mismatch runs at 2.7 V are the largest share of a CI run (38 %, run of
c605ba5). The supply ramp is the longest run: its co-simulated sequencer
keeps ngspice's truncation tolerance at 1 (design notes, "Supply ramp at
slow with the coarser step estimate"), and its slow run took 707 s in the CI
run.

The earlier tables of this record, from the folders of the CI runs of
a4d63ae and ab02aaa, are superseded by the benches of the supply monitor,
bias ready and the two operating points of the dnl bench; they gave dnl
16.8 s and function 232.0 s at tt.

Clean-clone CI runs
-------------------

``.ci/run`` on commit 9469d4a (the supply ramp bench at the finer step
estimate since c605ba5) in a fresh clone with an empty HOME, on the machine's
eight cores, on 2026-12-25: 2,296 s of wall time (38 min 16 s), ``SIGNOFF
PASS`` for ``npn_array`` and ``SIGNOFF PASS`` for ``zarva_ladder``, exit 0,
376 s over the 30-minute aim (``ci_wall_time`` in ``signoff/pending``). Three
ngspice runs of ``make ramp-100us``, started before it, were stopped (SIGSTOP)
for the whole of the run, so nothing else ran. Its parts, from the times of
its output files and the checks' own times:

- 279 s before sign-off: the Python environment and the layout (21 s),
  ``signoff extract`` with its LVS for the project's own copy of the
  extraction (222 s), then ``make test``;
- the macro's configuration, 2,017 s: spec check 1,745 s (signoff's own
  extraction and LVS of the array, 209 s, then every bench at every corner
  and crossing row with the 80 mismatch runs and the 40 monitor samples,
  1,536 s on eight cores), planted faults 271 s (the same extraction and LVS
  again under each patched copy, then their benches);
- the array's configuration beside it, ended 821 s into the run (DRC 52 s,
  extraction 218 s, LVS 220 s, spec 265 s, planted fault 277 s);
- the model's command 107 s of CPU at tt and 103 s at tt with 2.7 V (its
  printed ``cpu_s``, ngspice and the draws together); the flow's command,
  the OpenROAD flow at slow and fast and the gate-level testbench, 76 s of
  wall time from its folder to its log.

Three serial passes of the sign-off's extraction and LVS of the same array
take about 650 s, on one core each, before any bench of the macro starts and
again under the faults; the spec check is bound by CPU. The attempts to cut
it are those of the design notes ("Mismatch operating points and the
monitor's off state", "Supply ramp at slow with the coarser step estimate")
and the move of the longest project rows to the front of the project's rows.
The last did not help much: signoff starts the locked file's rows first, so
the supply ramp at slow (707 s) started 1,317 s into the run and ended alone,
158 s after the other runs. None brought the run within 30 minutes.

The run before it, on commit c605ba5 (the monitor's off-state pull-downs and
the solver shunts of the DC benches), the same way: 2,060 s of wall time
(34 min 20 s), ``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF FAIL`` for
``zarva_ladder``, exit 2: ``supply_ramp`` stopped at slow 3.15 us into its
ramp (design notes, "Supply ramp at slow with the coarser step estimate"), so
that run, which would have been the longest of the spec check, ended early.
Its parts, from the times of its output files and the checks' own times:
231 s before sign-off (Python environment and layout 20 s, ``signoff
extract`` with its LVS for the project's own copy of the extraction 189 s,
then ``make test``); the macro's configuration 1,829 s (spec check 1,545 s,
of which 204 s are signoff's own extraction and LVS of the array before the
first bench; planted faults 282 s, most of it the same extraction and LVS
again under each patched copy); the array's configuration beside it, ended
729 s into the run. The benches' runs took 10,345 s together (dnl 3,943 s
for its 83 runs, wake_cases 887 s, supply_ramp 847 s without its slow run,
function 801 s), plus the model and flow commands.

The run before it, on commit 2d143ba (the datasheet script, the flow's make
isolation and the first solver shunts), the same way: 2,270 s of wall time
(37 min 50 s), ``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF FAIL`` for
``zarva_ladder``, exit 2: two of the 80 dnl mismatch runs gave no value
(design notes, "Mismatch operating points and the monitor's off state").
Its parts: 281 s before sign-off (own extraction 231 s); the macro's
configuration 1,988 s (spec check 1,700 s, of which 231 s are signoff's
extraction and LVS of the array; planted faults 288 s); the array's
configuration beside it, ended 847 s into the run. The benches' runs took
11,256 s together (dnl 4,387 s, supply_ramp 1,210 s, function 849 s,
wake_cases 848 s).

``.ci/run`` on commit 0517475 (the array's capacitance table, its tests and
documents added since 6f3ec42) in a fresh clone with an empty HOME, on the
machine's eight cores, on 2026-12-25, with nothing else running: 1,269 s of
wall time (21 min 9 s), ``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF
OPEN`` for ``zarva_ladder``, exit 0, within the 30-minute aim, with the same
results table as 6f3ec42. Its parts: 188 s before sign-off (Python
environment 12 s, extraction 176 s); the macro's configuration 1,078 s
(spec check 905 s, planted fault 170 s); the array's configuration 420 s
beside it (DRC 38 s, extraction 172 s, LVS 175 s, spec 216 s, planted fault
201 s). Its table of results is the README's.

The run before it, on commit 6f3ec42 (the wake bench's added 1 mV
milestone and documents changed since a4d63ae), the same way: 1,252 s of wall time (20 min 52 s), ``SIGNOFF PASS`` for ``npn_array`` and
``SIGNOFF OPEN`` for ``zarva_ladder``, exit 0, within the 30-minute aim.
Its parts, read the same way as below: 171 s before sign-off (Python
environment 12 s, extraction 158 s); the macro's configuration 1,082 s
(spec check 896 s, planted fault 179 s); the array's configuration 386 s
beside it (DRC 40 s, extraction 161 s, LVS 161 s, spec 199 s, planted fault
190 s).

The run before it, on commit a4d63ae, the same way: 1,216 s of
wall time (20 min 16 s), ``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF
OPEN`` for ``zarva_ladder``, exit 0, within the 30-minute aim. The parts,
from the times of its output files and the checks' own times:

- 166 s before sign-off: the Python environment (10 s), the layout (1 s),
  and ``signoff extract`` with its LVS for the project's own copy of the
  extraction (155 s), then ``make test``;
- the macro's configuration, 1,038 s: spec check 869 s (signoff's own
  extraction and LVS of the array, then every bench at every corner and
  crossing row with the 80 mismatch runs), planted fault 173 s;
- the array's configuration beside it, 366 s (DRC 42 s, extraction 159 s,
  LVS 160 s, spec 193 s, planted fault 176 s).

The run on d31457b took 1,294 s and ended ``SIGNOFF FAIL``:
``startup`` at tt and fast and ``pd_rails`` at slow stopped in their VDD
ramps (design notes, "Start-up and rail-order benches stopped in the VDD
ramp").

The earlier runs below took longer. Against ab02aaa, the spec check fell
from 1,341 to 869 s; the dnl runs are about half as long, and the run of
ab02aaa may have shared the machine, which its log does not say.

``.ci/run`` on commit ab02aaa, 2026-12-24: 1,874 s of wall time (31 min
14 s), ``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF OPEN`` for
``zarva_ladder``, exit 0, 74 s over the 30-minute aim. The parts, from its
log:

- about 250 s before sign-off: the Python environment (24 s alone), the
  layout, and ``signoff extract`` with its LVS, which makes the project's own
  copy of the extraction (4 min 19 s when timed alone);
- the macro's spec check, 1,341 s, of which about 4 minutes are signoff's own
  extraction and LVS of the array, and the rest every bench at every corner
  and crossing row with the 80 mismatch runs, about 8,000 CPU seconds on
  eight cores;
- the macro's planted fault, 281 s, most of it one more extraction and LVS of
  the array before three unary runs.

The array's configuration (DRC 50 s, extraction 215 s, LVS 215 s, spec 254 s,
planted fault 266 s) runs beside the macro's and ends first. The same GDS is
thus extracted with LVS three times on the critical path.

A second clean-clone run, on commit ef00a8e (documents changed since
ab02aaa, no circuit or bench), took 1,941 s (spec check 1,413 s, planted
fault 258 s) and ended the same way, exit 0: 141 s over the aim.

The clean-clone run before it, on commit 0afc870, took 3,015 s and ended
``SIGNOFF FAIL``: the array bench still used the start bias's old port list,
and the operating points of ``mirror_loop`` and ``dump_loop`` failed at slow,
the latter through its 30-minute time-out (design notes, "Array bench behind
the start bias" and "Loop benches' operating points at slow").
