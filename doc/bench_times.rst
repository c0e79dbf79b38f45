Bench run times
===============

CPU time of each bench's run at tt, from ``make bench-times``
(``benches/time_benches.py``) on 2026-12-24: every run folder that the
clean-clone CI run of commit ab02aaa left at tt was run again as signoff ran
it, eight at a time, and each ngspice process's user and system time read
with ``wait4``. Schematic cells with the extracted npn array. Four other
ngspice runs shared the machine for part of that time, so a figure may be a
few seconds high (the dnl run took 25 to 27 s alone the same evening).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt (s)
     - Runs in one CI run
   * - function
     - 329.2
     - 3 corners, 1 crossing row
   * - supply_ramp
     - 249.5
     - 3 corners
   * - dump_loop
     - 212.1
     - 3 corners
   * - wake
     - 210.3
     - 3 corners, 2 crossing rows
   * - drift
     - 196.0
     - tt
   * - startup
     - 115.1
     - 3 corners
   * - pd_rails
     - 80.5
     - 3 corners, 2 rail orders each
   * - mirror_loop
     - 79.6
     - 3 corners
   * - step
     - 54.2
     - 3 corners, 1 crossing row
   * - dnl
     - 35.0
     - 3 corners and 80 mismatch samples
   * - active
     - 34.9
     - tt
   * - unary
     - 33.6
     - 3 corners, 1 crossing row
   * - pd
     - 23.5
     - 3 corners, 1 crossing row
   * - vi_loop
     - 1.6
     - 3 corners
   * - vdd_monitor
     - 0.4
     - 3 corners
   * - array (array configuration, timed alone)
     - 31.5
     - 3 corners

The dnl bench takes 35 s at tt against its budget of 90 CPU seconds. The
function bench is the longest: its pattern starts after the sequencer's
64-period power-good count (8 us of the 15.25 us run), which the product
needs and the bench cannot skip; wake, startup and supply_ramp wait through
the same count.

Clean-clone CI run
------------------

``.ci/run`` on commit ab02aaa in a fresh clone with an empty HOME, on the
machine's eight cores, on 2026-12-24: 1,874 s of wall time (31 min 14 s),
``SIGNOFF PASS`` for ``npn_array`` and ``SIGNOFF OPEN`` for
``zarva_ladder``, exit 0. That is 74 s over the 30-minute aim, and the run
is listed in ``signoff/pending``. The parts, from its log:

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
