Design notes
============

Each entry is a failure met while the macro was brought up, with its cause
and the fix. Figures are from the simulations run while each fix was made,
at the corner named, and were not run again: the schematic cells, with the
extracted npn array in every run after the commit that drew it (dd199a2).
Where a note quotes a crossing run or a CI run, it names it.

Core enable shorted to its own input
------------------------------------

The first transient at tt showed no output current at any code. SPICE names
are not case sensitive, so the core's internal enable net ``en`` was the
same net as its logic input port ``EN``: the enable shifter's output was
tied to the sequencer's 1.2 V output through the bench's 1 kohm. The
internal nets were renamed ``en_h``/``enb_h`` and ``pre_h``/``preb_h``.

DC sweeps through latch changes
-------------------------------

A ``.dc`` over the codes took 10 to 60 s a point at tt, so a 256-code sweep
would have taken hours. At almost every code where a steering pair changed
sides, Newton iteration failed and ngspice fell back to gmin stepping, about
800 iterations of 11 ms each with the 2,870-device array. A single steer cell converged; two steer cells whose output switches
both carry a cascoded current into IOUT did not, and neither more iterations
(``itl2`` up to 500), other tolerances, pivoting options nor a 1 Gohm shunt on
single nodes helped. On that two-steer circuit an ``rshunt`` of 1 Gohm on every
node did, but in the macro it would add nanoamperes to every collector and D
node, several percent of the 100 nA unit. The kit's MOS models are compiled
Verilog-A, and no ngspice option that we tried limits their Newton steps.
The dnl and unary benches therefore walk the codes in a transient from a
settled operating point, one control at a time, and form the 256 code
currents from the measured control currents. Six visits near full scale
(full scale again, and five codes with one binary control off) are compared
with their sums (``superposition_error_lsb``).

Power-down operating point
--------------------------

With power-down held, the operating point of the whole macro failed even in
ngspice's transient fallback: the collectors, the D nodes and DUMP are held
only by leakage. The transient benches now start from the unpowered state
(``uic``) with both rails and the reference ramped in 100 ns, which is also
what the part sees at power-up.

Transients limited to 1 ns steps
--------------------------------

The first transient benches took 5 to 7 minutes for 5 us. ngspice takes the
smaller of the print step and a fiftieth of the run as its largest time step,
so ``tran 1n`` held every run to 1 ns steps. Each ``tran`` line now gives a
maximum step of its own (20 to 500 ns), and ngspice still stops at every
source corner and digital event.

Segment currents drifting after a switch
----------------------------------------

The first unary walk at tt, with 0.1 us between segment switches, gave segment
currents up to 3.6 % high, while separate operating points at codes 31 and 255
agreed within 0.01 %. A 5 us run showed the currents returning to their DC
values 0.5 to 0.8 us after the last switch, with node A, the base line and
DUMP moving together. The walks now hold each code for 2 us (5 us at code 1),
which costs little because the time step grows once the circuit has settled;
the unary error at tt became 0.27 %.

DUMP slewing down with 1 uA
---------------------------

With its 1 uA pull-down the dump buffer let DUMP fall at about 1 V/us when the
dump current dropped, for example when code 200 is loaded after wake-up. The
pull-down is now a 6.4 uA copy of the bias, so DUMP falls at about 8 V/us; the
loop keeps 99 degrees of margin at tt.

Mirror loop margin
------------------

With 2.4 pF and 47 kohm at node A and a 3.2 uA helper bias the mirror loop had
46 degrees of margin at tt. A pole near 10 MHz at the reference-group
collectors, 320 collectors behind a cascode whose gm is fixed by its current,
sets the usable crossover. A 5 pF capacitor with 19 kohm put the zero well
below the crossover (63 degrees at tt, 62 at slow and fast); the helper bias
was raised to 6.4 uA and then 12.8 uA, and the capacitor trimmed to 4.2 pF with
22 kohm for the wake time (58 degrees at tt).

Wake-up slower than 2 us
------------------------

With the precharge in the first three wake periods, wake took 2.71 us at tt:
the precharge leg mirrors the reference current, which had not started yet,
so node A charged from 3.2 uA only. Moving the precharge to periods 4 to 6
(WAKE_CYCLES from 8 to 10) gave 2.09 us; with five precharge units, 5 pF at
node A and the faster dump pull-down, 2.15 us. The output then waits for the
mirror loop to recover from the end of the precharge, when node A and the
base line undershoot and node A is recharged by 3.2 uA only. A 12.8 uA helper
sink, which pulls the base line down as fast as node A falls, with 4.2 pF at
node A, gave 1.98 us at tt.

Wake-up whose charge followed the corner
----------------------------------------

The first landing's wake took 1.98 / 2.88 / 1.88 us (tt / slow / fast)
against 2 us. Its op-amp was biased from the loop's own current, which
starts slowly at slow; its precharge pulse was five copies of a reference
that was still starting, so the charge it put into node A under-delivered at
slow and over-delivered at tt and fast; and the lead network had a 145 ns
slow mode. The path was rebuilt so that no charge pulse's size follows the
corner: ``start_bias`` gives the op-amp, the precharge and VCAS a resistor
bias that needs no loop current and settles within about 80 ns of EN;
``nodea_precharge`` drives node A during PRE (the first two clock periods after EN) from a
source follower onto a helper-and-unit replica level that lands 50 to 100 mV
low at every corner, with the lead resistor shorted so no drop is left to
fall away; the lead network was retuned and WAKE_CYCLES cut from 10 to 8.
The wake bench prints each phase, and with the extracted array the wake
figures lie between 1.53 and 1.58 us at the three corners and the two kept
crossing rows (see the README's results table for the run).

Dump loop at code 0, fast
-------------------------

At fast the dump-loop bench voided its own run: at code 0 IOUT carries no
current and sits within millivolts of VDD, the buffer's output stage runs in
deep triode and the loop gain stays 19 dB below unity, so the measure of the
unity-gain crossing found nothing and the margin was computed from it. The
bench now finds the crossing by a bounded search and prints a margin only
where there is one. The same run showed a singular matrix at the node between
the buffer's zero resistor and its capacitor; the resistor's body, which sat
at VSS with both terminals near VDD, now sits on VDD.

Supply ramp with PD low
-----------------------

The supply_ramp bench shows the case found in the second reading of the plan:
with the logic rail, the clock and RST_N valid and PD low while VDD ramps over
10 us, the sequencer raises READY 1.4 us after the logic rail is up, 8.6 us
before the ramp ends, at every corner. The sequencer sees only PD, RST_N and
CLK. The fix is a supply monitor in the VDD domain (``vdd_monitor``) whose
output VDD_OK the sequencer synchronises on its own clock and counts for 64
periods before EN may rise (next two notes); the pin table no longer asks
for PD to be held during a ramp.

Supply monitor stalling at the cold corners
-------------------------------------------

The first ``vdd_monitor`` stopped with "timestep too small" at ss and sf at
-40 C, at the moment its positive feedback (the sink that turns off once VDD
is valid) switched. Its inner nodes carry picoamperes there, and the output
nodes ``ok`` and ``y`` had no capacitance of their own. Wire loads of 20 fF on
``ok`` and ``y``, which the drawn cell will have anyway, let every corner
converge; the trip point then lies between 2.43 and 2.59 V over the three
corners and the seven crossings (``vdd_monitor`` bench).

Supply monitor tripping early while VREF ramps
----------------------------------------------

With VREF ramping together with VDD, as in the supply-ramp bench, the monitor
reported VDD valid at 1.13 V, 3.4 us into the ramp at tt: its detector compares
VDD with VREF plus a PMOS threshold, and its sink, biased from VREF, is off
while VREF is low. READY then rose 1.1 us before the end of the ramp with the
32-period power-good count. The count is now 64 periods (8 us), so READY comes
at least 8 us after the monitor's first report whatever VREF does; with VREF
settled the trip point stays between 2.43 and 2.59 V.

Crowbar current in the level shifters with the logic rail absent
----------------------------------------------------------------

The first ``pd_rails`` run at tt drew 400 uA from VDD with VDDL at 0. Both
inputs of every cross-coupled shifter were low, so only the PMOS on the high
side was on, and the low side floated to 1.7 to 1.9 V by leakage, where its
output inverter conducts from VDD to VSS. The shifter must hold both of its
nodes in that state (see ``level_shifter``).

DC operating points of the whole core
-------------------------------------

Every operating point of the whole core needs ngspice's dynamic gmin
stepping, about 1,500 Newton iterations of 15 to 27 ms each with the
2,870-device array. A DC sweep over supply and temperature gains nothing
from continuation: each of its points fell back to gmin stepping as well. The
drift bench therefore sweeps six points in all (2.7 and 3.6 V at -40, 22.5 and
85 C) rather than a finer grid.

Code walk of the dnl bench
--------------------------

A 12 us walk of 15 codes with 0.8 us holds still took 230 CPU seconds at tt
(2,044 time points, 7,773 iterations after an operating point of 1,517), and
its shorter holds raised the superposition error to 0.024 LSB. The bench now
reads the twelve group currents at one operating point, code 127, through
ammeters between the cascodes and the steering pairs, which the open core
cell brings out as ports. DNL and INL over all 256 codes follow from the
group currents, and the output current at code 127 checks the sum of the
groups steered to IOUT (``steering_error_lsb``, 0.0003 LSB at tt). One run
takes 22 s at tt.

Sparse solver in the start-up bench
-----------------------------------

The start-up bench's second run, with EN high through the ramp, stopped with
"timestep too small" at the beta helper 2.1 us into the ramp with ngspice's
default sparse solver. With KLU it completed, and KLU was about 20 % faster on
the old dnl walk (198 against 251 s), so every simulation now uses KLU.

Supply-ramp figure negative when met
------------------------------------

``ready_early_us`` met its row only by being negative, which signoff refuses.
The bench now prints ``ready_after_ramp_us``, the time from the end of the
ramp to READY, against a lower limit of 0.

Base-current cancellation mirror too short
------------------------------------------

A 1:1 hv PMOS mirror at L = 0.5 um copied the replica's 15 to 40 nA of base
current 15 to 28 % high: in weak inversion the output's 1 to 2 V of VSD
lowers its barrier against the diode's 0.2 to 0.6 V. At L = 1 um the copy is
within 2 to 5 %.

Slow cancellation at wake-up
----------------------------

With a 50/1 um mirror the cancellation took 0.59 to 0.93 us after EN to come
within 10 % of final and put 0.45 to 0.54 pC into node A: its gate
capacitance is charged by nanoamperes. A 20/1 um pair brings that to 0.24 to
0.39 us and 0.14 to 0.22 pC, at about 30 mV more VSG, which raises the
replica's VCE to 1.47 V at slow (under the model's 1.6 V) and the unary error
at slow from 0.14 to 0.18 %.

Helper sink doubled under the cancellation
------------------------------------------

Raising the helper's sink from 12.8 to 25.6 uA for the mirror loop doubled
its base current and the cancellation's residual. The replica shares the
sink's gate, so it followed with no change, and every corner stayed under
0.25 % (``unary``).

Ratioed level shifter at high VDD
---------------------------------

The old shifter's pull-down fought a cross-coupled PMOS whose drive grows with
VDD while the NMOS gate stays at VDDL: 76 ns for the 127 to 128 step at ss,
-40 C, 3.6 V and VDDL 1.08 V. Each latch PMOS now sits under a long PMOS
with its gate on VSS, which limits it to 2 to 7 uA at any VDD, so the
pull-downs (at least 50 uA at VDDL 1.08 V) win by construction. On the steer
block bench the rising delay at that crossing fell from 21.6 to 0.61 ns, and
the step settles in 18 ns.

Unary and step over their CPU budget
------------------------------------

The unary bench's transient walk took 284 s at tt and the step bench 421 s,
most of it waiting through the sequencer's power-good count. Unary now reads
the segment currents at one operating point through ammeters on the group
lines, and the step bench changes every control on one edge from a settled
operating point, as the sequencer's registers do, over 500 ns.

BASE label off its strap
------------------------

The first extraction of the drawn array reported the port BASE without any of
the 2,870 bases, which sat on an unlabelled net: the BASE label stood 1.2 um
above the top of its Metal2 strap and named nothing. The label is now placed
on the last row's base line.

Via spacing at the straps
-------------------------

The kit's DRC found 111 pairs of Via1 0.21 um apart (V1.b asks for 0.22 um)
where two vias join each row line to the BASE and VSS straps. The vias are now
set 0.25 um in from the strap edges, 0.31 um apart.

Extraction that returned itself
-------------------------------

With ``extracted`` set in the array's configuration, ``signoff extract``
returns the project's own netlist, so the build step that makes that netlist
from Magic's could never run. The configuration takes the path from a
variable, ``own_extraction``, which the build clears with
``-D own_extraction=``.

Layout script failing on an off-centre group
--------------------------------------------

The layout script first exited non-zero on an off-centre group, so the
planted layout fault would have failed as a build error rather than as a
caught fault. The script prints the centroid figures, and the layout test is
the gate.

Six-digit group currents
------------------------

``echo $&`` wrote the array bench's group currents with six digits. They go
through ``wrdata`` with ten digits now; the DNL figures did not change.

Enable raised during a fast supply ramp
---------------------------------------

At ss, -40 C and 3.6 V (a corner crossing) the power-down bench stopped with
"timestep too small" at the beta helper 51 ns into its 100 ns VDD ramp. The
enable shifter's input node X is pulled to VDD only by a 0.5/20 um PMOS,
which in the cold is still off while VDD passes 1 to 2 V; X stayed near
0.1 V, so both shifters' outputs, EN and PRE, followed VDD up to 1.8 V
during the ramp, and the bias, the precharge follower and the mirror started
while PD was held. A 0.1 pF capacitor from X to VDD, eight times X's own
capacitance, now keeps X within about a tenth of VDD during a ramp, and EN
and PRE stay low; the bench then ran and drew 1.2 nA from VDD. The case is
kept as the row ``pd_slow_high_supply``.

The first crossing run with that capacitor lost the operating point of the
whole core at sf, -40 C in ``mirror_loop`` and ``dump_loop`` (gmin and source
stepping and the transient operating point all failed; the dump-loop run hit
its time-out). The kit's MIM model puts a 55 mohm resistor in series with its
PLUS terminal, and that terminal was on X, a node that nothing else holds
stiffly. With PLUS on VDD the same operating points converge by dynamic gmin
stepping at the first try, as before the capacitor was added.

Array bench behind the start bias
---------------------------------

The first clean-clone CI run after ``start_bias`` gained its VCAS output
stopped the array configuration: its bench still instanced the start bias
with the old port list ("Too few parameters for subcircuit type
start_bias"), so ``array_dnl`` had no value at any corner. The bench's
reference, mirror and cascodes are the only wiring outside
``zarva_ladder_core.spice``, and no bench of the macro's configuration
includes it, so nothing before sign-off ran it. The instance now has the
core's port list.

Loop benches' operating points at slow
--------------------------------------

The same clean-clone CI run lost the operating point of the whole core at
slow in ``mirror_loop`` and ``dump_loop``, which start from a plain ``op``
rather than a transient: dynamic and true gmin stepping, source stepping and
the transient operating point all failed, and the dump-loop run hit its
30-minute time-out, which alone took CI to 50 minutes. Whether that
operating point converges follows the pivot order, which the enable
shifter's new capacitor had changed; no circuit node was at fault. Run
directly on the decks of that CI run and of the crossing run at 0afc870,
ngspice's sparse solver converged for ``mirror_loop`` at all ten corners and
crossings (53.26 to 59.88 degrees, the same figures as with KLU where both
ran) but not for ``dump_loop`` at fs, -40 C; a 1 Tohm shunt on every node
(``rshunt``) with KLU converged for ``dump_loop`` at all ten, with no
change at codes 128 and 255. ``mirror_loop`` now selects the sparse solver
and ``dump_loop`` the shunt, each in its own deck.

Wake-up over the plan's 1.6 us at hot crossings
-----------------------------------------------

``make crossings`` at 0afc870 measured wake-up at code 200 between 1.393
and 1.659 us: the specification's 2 us held everywhere, but the plan's
1.6 us did not at tt with worst-case passives, 85 C, 2.7 V (1.659 us) and at
fs, 85 C, 2.7 V (1.645 us). The waveforms of the first case (the wake deck
of that crossing run, run again directly with ngspice with every node of the
path saved; schematic cells with the extracted array) show two causes.
Before the code load, VCAS rose from its replica (45.5 plus 10 kohm) with a
time constant of about 150 ns, so the collector lines
were still rising at the load, and the reference group's collector took its
charge from node A. After the load, the output and dump lines fall 0.8 V
together, the cascode drains kick VCAS by 6 mV, and as VCAS recovers every
collector line moves with it and the array's collector-base capacitance
drags the base line: the base was 0.6 mV low at the load and rang about
0.4 mV while the mirror loop recovered, 1 to 2 % of the output.

Each attempt was the same deck at that crossing, with the cells edited in
place (settling to 1 LSB from PD release; first figure is the baseline
1.67 us, read from the saved waveform):

- PRE held for three periods instead of two: 1.67 us, node A within 10 mV
  at 0.907 us instead of 0.956 us;
- VCAS replica at four times the current with a quarter of the
  resistance: 1.51 us, and 1.36 us with PRE three periods; but that is
  about 26 uA more from VDD (four more reference units and two more
  start-bias copies), and the active current at tt was already 127.9 uA of
  the specification's 150 uA in the clean-clone run of ab02aaa;
- replica at twice the current, PRE three periods: 1.62 us;
- bypass capacitor on VCAS doubled to 2 pF, PRE three periods: 1.62 us;
- replica at twice the current and a 2 pF bypass: 1.39 us (1.36 us with
  PRE three periods), but 1.54 us at ff, 85 C, 2.7 V and 1.59 us at fs,
  85 C, 2.7 V;
- replica at twice the current and a 3 pF bypass: 1.41 us, 1.34 us at ff,
  85 C and 1.36 us at fs, 85 C.

The last is built: ``vcas_bias`` carries 17.6 uA at tt through 22.8 plus
5.2 kohm, with a 3 pF gate-oxide bypass, about 8.8 uA more from VDD. Run
the same way at the three corners, the two kept crossing rows and the seven
crossings, wake-up took 1.32 to 1.41 us. PRE stays at two periods: with
three, node A ended the precharge 18 mV under its final value at fast,
too close to erring high for no gain in the total.

Dump loop's operating point at slow after the VCAS change
---------------------------------------------------------

With the VCAS replica at 17.6 uA and a 3 pF bypass, ``signoff sim`` of
``dump_loop`` at commit ca1f777 lost its operating point at slow (gmin and
source stepping failed, then the transient operating point stopped with
"timestep too small" at the replica's rppd resistor), where the same bench
had converged before the change; tt and fast ran. Run again directly with
ngspice from that run folder: the deck with an ``op`` first, as before
ad61ce2, failed the same way, so the cause was the changed circuit's
gmin-stepping path, not the bench's reading of the logic level. Skipping
the Newton start (``noopiter``) and 20 gmin steps failed too; a 100 Gohm
shunt in place of 1 Tohm converged at slow and, run the same way, at tt,
fast and the seven crossings. Codes 128 and 255 kept their margins within
0.01 degree of the 1 Tohm runs; at code 0, where the shunt sets IOUT's
level, the margin moved from 97.8 to 132.8 degrees to 109.1 to 132.8. The
bench now uses the 100 Gohm shunt.

Start-up and rail-order benches stopped in the VDD ramp
-------------------------------------------------------

The clean-clone CI run of d31457b ended ``SIGNOFF FAIL``: ``startup`` at
tt and fast and ``pd_rails`` at slow stopped with "timestep too small" on
the beta helper ``xqh``, at about 0.6 V of the VDD ramp (startup, while the
enable shifter flipped) and 0.9 V (pd_rails, logic rail at 0), with no
current yet flowing. The same benches had run in the clean-clone run of
ab02aaa; the VCAS replica's larger devices and bypass of ad61ce2 changed
the step sequence, and neither bench had been run again after it. Run
directly from the CI's run folders: a 10 ns step bound let ``startup`` run
at the three corners but ``pd_rails`` still stopped at slow; a 100 Gohm
shunt from every node still stopped, and its own current raised the
power-down VDD figure from 6 to 35 nA; a tighter truncation estimate
(``trtol=1``, one seventh of the default) with the 50 ns bound ran both
benches at tt, slow and fast (``signoff sim``, schematic cells with the
extracted array): startup 0.203, 0.292 and 0.161 us, rail-order VDD
current 6.6, 5.7 and 13.1 nA, output 6.1, 5.2 and 6.6 nA. Both benches use
it.

Base line later than the plan's wake-up share
---------------------------------------------

The wake bench timed the base line only within 0.1 mV (design review,
R19), which at slow it does not reach before the code load (0.25 mV from
final there), so the plan's own phase, the base line within 1 mV, was not
printed at slow. The bench times both since 6f3ec42. In the clean-clone CI
run of 6f3ec42 (schematic cells with the extracted array) the base line is
within 1 mV 0.861 to 1.072 us after PD release, 0.10 to 0.18 us after node
A is within 10 mV, and later than the plan's 0.85 us at every corner and
both kept crossing rows; the total, 1.333 to 1.341 us, stays within the
plan's 1.6 us because the output settles within 0.09 us of the code load.
The base line follows node A through the helper and ends the precharge as
far low (236 mV at slow), so its 1 mV window needs one more decade of the
loop's settling than node A's 10 mV window. No fix was tried; the share is
listed in the pending list with node A's.

Supply monitor with a capacitor that vanished below threshold
-------------------------------------------------------------

A first cut of the VREF-free monitor (a scratch deck, not built into the
macro) used hv NMOS gates for the filter's and the settling blank's
capacitors. Below the device threshold such a gate is only depletion
capacitance, so the filter node rose to the inverter's threshold in 0.13 us
instead of microseconds. Both capacitors are cmim now, which is linear.

Filter cleared by the comparator that it had just switched off
--------------------------------------------------------------

The same scratch cut powered the accurate comparator whenever the filter
was not yet done, so that the filter in power-down waited for the accurate
trip too. When the filter finished in power-down the comparator turned off,
its output fell before the settling blank did, and the filter was cleared
again: a loop that restarted every few microseconds and drew 11 to 25 uA
of inverter crossover. The built monitor powers the comparator from EN (and
holds it on while its blank is high) and lets it clear the filter only while
EN is high, so nothing that it switches off can clear the filter.

Monitor bipolars in saturation under their cascodes
---------------------------------------------------

With the cascode tap at 0.6 VDD the collectors of the monitor's bipolars sat
at about 0.64 V against a base near 1.0 V at the trip, so Q2 saturated and
the comparator's falling trip on a 20 us ramp was 2.08 V against 2.34 V in
DC. The tap moved to about 0.72 VDD (XR1A 1.48 Mohm, XR1B 1.39 Mohm), which
keeps VCB near -0.2 V at the trip. The same ramp still showed a lag of about
1.4 us near the trip (the comparator's imbalance current is small there), so
the ``vdd_monitor`` bench ramps over 1 ms; on it the rising trip is 2.42 V
at the three corners.

Supply-present comparator setting the trip with VREF steady
-----------------------------------------------------------

With VREF steady at 1.2 V the kept nanoampere comparator reported present
only at about 2.45 to 2.52 V, above the accurate trip, so it held the filter
clear and set VDD_OK's trip itself (2.50 V on the 1 ms ramp at tt). Its PMOS
went from 1.5u/4u to 4u/1u and its sink from 0.5u/4u to 0.5u/8u; it now
reports present from 1.83 to 2.04 V at the three corners, under the accurate
trip.

Comparator slow to report valid after EN at slow
------------------------------------------------

At slow the comparator took 0.53 to 1.68 us after EN to report valid, and
after a short power-down up to 2 us, which made the sequencer start WAKE
again and cost the reset-in-RUN case 2.33 us at tt. Two causes: the divider
tap started below its final value (the bipolars' junction capacitance was
larger than estimated at -40 C), and once Q2 won, C2 pulled its cascode
into triode, so Q2's collector-to-substrate capacitance loaded C2 and the
comparator climbed out at about 1.5 V/us. The bottom compensation capacitor
went from 13u x 13u to 6u x 6u, so the tap starts a little above its value;
a wide follower on the cascodes' gate clamps C2 about 0.1 V above the
cascode's knee, with the first inverter's threshold raised above that level;
the mirror went from 5u/5u to 3u/3u; and the comparator stays powered until
its blank falls, about 1.2 us after EN, so a reset pulse does not restart
it. EN to valid is now 80 to 140 ns at fast and tt and 410 to 560 ns at
slow after any power-down (monitor alone, scratch deck).

READY at 0.14 us on the ramp benches
------------------------------------

The first monitor-ramp run raised READY 0.14 us in, with VDD at 4 mV.
RST_N was high from time 0 and PD low, so nothing ever cleared the
sequencer, whose registers start unknown in Icarus, and the output bridge
drove its unknown level, half the logic rail, through the READY threshold.
The ramp benches hold RST_N low for the first 200 ns, as the pin contract
asks.

A second transient with the co-simulated sequencer
--------------------------------------------------

Running the 100 us and the 1 ms ramp as two transients of one deck (with
``alterparam`` and ``reset`` between them) gave READY on the first ramp and
nothing on the second: the d_cosim instance does not start again with the
circuit. The two ramps are two decks that share their circuit,
``benches/include/monitor_ramp.spi``.

Operating point at code 0 failing on the monitor
------------------------------------------------

The model's whole-core deck lost its operating point at code 0 at tt
("timestep too small" on the monitor's Q1 in the transient operating point)
once the bandgap monitor was in the core; codes 31 and 224 converged. The
open-core DC benches start the monitor's nodes from their valid state with a
``.nodeset`` (``benches/include/monitor_nodeset.spi``); the deck then
converged at the three corners, and the dump-loop bench no longer needs its
100 Gohm shunt.

Active current over the budget with the helper at two units
-----------------------------------------------------------

With the start bias at its trickle, VCAS from four reference units and the
quarter replica, the macro drew 116.0 uA from both rails at tt (90.7 from
VDD, 25.3 from VDDL), over the 115 uA budget. The helper sink at one
reference unit (12.8 uA) gave 97.0 uA but a mirror-loop margin of 44.5
degrees at fast (47.0 at tt, 50.5 at slow). At one and a half units (19.2
uA) the macro draws 106.5 uA and the margins are 53.8, 57.4 and 51.0
degrees (tt, slow, fast).

Rail-order bench measuring the supply filter
--------------------------------------------

With VDD ramped and the logic rail at 0, ``pd_rails`` drew 3.0 to 4.9 uA from
VDD in its window 3 to 4 us (limit 1 uA): the new supply filter's 3 Mohm
resistor was still charging its 2 pF (and its first inverter crossing) there.
That case now runs to 11 us and averages the last microsecond, after the
slowest filter delay; the other rail order keeps its 4 us run.

Transient CPU spent on the idle macro's clock
---------------------------------------------

In the wake bench the 9 us of power-down took 2,100 of 4,200 time steps,
one breakpoint pair for every clock edge, each step costing about 45 ms
with the extracted array. The sequencer's registers are cleared while PD is
high, so the benches that wait in power-down start the clock 250 ns before
the release (``clock_start``), and the function bench releases PD at 8 us,
once the supply filter is done. The wake bench now takes 2,660 steps.

VREF dip not seen at slow
-------------------------

With bias ready's reference threshold at 25 to 50 % of the reference, a
0.2 us VREF dip in RUN at slow never lowered READY (``wake_cases``, schematic
cells with the extracted array): at the run-time bias the op-amp slews the
pass gate down at about 7 V/us, so the reference had not fallen far enough
within the dip. The start-bias pull-up went from 1u/1u to 1.5u/1u, a
threshold of 40 to 65 % over the corners, and READY falls at slow too. The
stretch that follows costs the wake-up up to 0.25 us at slow, where bias ready
reached the logic one clock period before the code-load edge; its capacitor
went from 5u x 5u to 4u x 4u.

Sequencer flow
--------------

- OpenSTA refuses ``set_timing_derate -early 0.95 -late 1.05`` (STA-0110,
  one of the two a command): the SDC sets each in its own command.
- The floorplan moved a core edge from 23.94 to 26.46 um (IFP-0028) because
  rows start on whole row heights (3.78 um): the core starts at 22.68 um.
- The flow's final report gives only the worst slack over both corners, so a
  step after it writes each corner's setup and hold slack for
  ``flow/figures.py``.

Model block benches
-------------------

- A gain-100 loop from the collector to the base settled with the base at
  1.94 V and milliamperes of base current; the unit bench holds the
  collector at 0.4 V and drives the base from a unity follower of the
  array's base line.
- A ``dc`` line with brace expressions inside ``.control`` failed with "Bad
  syntax", because braces are not expanded there: the sweep is a ``.dc``
  card and ``run``.
- A vector named ``dump`` clashed with the node ``dump``: renamed.
- ngspice takes the first ``.option seed=``, so the header's seed overrode
  the mismatch deck's: the model bench removes the seed from its copy of
  the header, so the deck's own seed sets the draw.
- A segment's current rises 0.26 % between 2.6 and 3.1 V of line voltage at
  tt, so one output-conductance figure is not enough: a 9-point sweep, read
  by monotone interpolation at each group's voltage.

First full sign-off trial
-------------------------

A whole ``make signoff`` on the working tree before the fixes below
(schematic cells with the extracted array, both configurations side by side):

- The flow bench failed with "No rule to make target 2_1_floorplan.sdc".
  Cause: the outer ``make -k -j2`` of ``make signoff`` passed its flags
  through MAKEFLAGS into the flow's own make, which then ran its stages out
  of order. Reproduced by running ``flow/run.sh`` with ``MAKEFLAGS="-k -j2"``.
  Fix: ``flow/run.sh`` clears MAKEFLAGS, MFLAGS and MAKELEVEL and runs the
  flow with ``-j1``; the flow bench then met its three rows.
- Three of the 80 mismatch samples of the dnl bench (-40 C sample 30, 85 C
  samples 1 and 5) ended in "timestep too small" at code 31 and gave no
  value, so dnl and monotonic_mismatch failed. Cause: the gmin stepping of
  the operating point did not find a solution with the 1 Tohm solver shunt.
  Fix: the shunt went to 100 Gohm; all three samples converge, and at tt the
  largest DNL reads 0.0043 LSB against 0.0027 LSB (the solver aid is
  written beside the option in the bench).
- The planted fault that puts the helper's collector on VDD gave no unary
  figure: the unary bench's operating point failed on the faulted copy. A
  1 Tohm solver shunt in the unary bench lets it converge; the faulted copy
  then reads 32.6 % and is caught, and the unplanted bench reads 0.085 %
  at tt. The patch itself had to be written again, as its context line still
  named the 6.4 uA copy that is now 4.8 uA.
- The planted thermometer fault gave no logic_bench figure: the testbench
  ended with ``$fatal`` on a failure, and the sign-off read the word FATAL in
  its log as an error of the run. The testbench now prints its counts and
  ends with ``$finish`` in every case; ``make rtl-check`` still fails on any
  failure count other than 0.
- ``benches/time_benches.py`` passed a relative spice directory to ngspice,
  which then could not load the kit's compiled models: every timed rerun
  failed. The directory is made absolute.

Mismatch operating points and the monitor's off state
------------------------------------------------------

The clean-clone CI run of commit 2d143ba ended SIGNOFF FAIL for
``zarva_ladder``: two of the 80 mismatch samples of the dnl bench (85 C,
samples 31 and 33) gave no value, each with "Transient op failed, timestep too
small" at code 31, after dynamic gmin, true gmin and source stepping had
failed. The solver aid alone did not cure it: the 80 samples run again from
that run's folders with a 10 Gohm shunt failed in two other samples (-40 C
sample 39, 85 C sample 25), and the 1 Tohm shunt had failed in three others
before. Every one of these failures named the same device, the supply
monitor's comparator bipolar ``xmon.xq1a``.

Cause: the DC benches hold the monitor's comparator off. With the divider
switch off, the cascode gate falls to 0 V, and the bipolars' collectors k1 and
k2 were held by nothing but junction leakage and the solver shunt, so the
operating point rested on a floating node.

Fix: two minimum-size hv NMOS devices hold k1 and k2 at VSS while the
comparator is off (gate ``off``, which is high only while EN and the settling
blank are both low); they are off while it runs. Run again from the CI run's
folders with the cells patched so, all 83 dnl runs (3 corners, 80 samples)
converge with the 100 Gohm shunt, in 44 s of CPU on average against 53 s
before. The operating point still rests on the solver at the margin: with the
pull-downs, each of these failed once and was run again so, one run each:

- the dnl runs with a 1 Tohm shunt: tt and 85 C sample 32 failed, so the
  100 Gohm shunt stays;
- ``unary`` at tt with its 1 Tohm shunt failed; with 100 Gohm it converges at
  the three corners and at slow, 85 C (0.05 to 0.19 %), and the planted
  faults on it are still caught (helper's collector on VDD: 2.7 to 96.8 %;
  base-current mirror at 2:1: 2.26 % at slow, 85 C);
- the model's whole-core run at tt with a 1 Tohm shunt failed; with 100 Gohm
  it converges at tt and at tt with 2.7 V;
- ``dump_loop`` at tt, which has no shunt, failed with the comparator held
  off, and so did it with Newton's first iterations skipped and with 400 of
  them; with the monitor's enable following EN, as in the closed core, it
  converges at the three corners with the same phase margins to 0.001 degree.

A second trial, the monitor's enable following EN in the dnl bench as well
(and the pull-downs kept), failed in 2 of the first 34 dnl runs (85 C sample
25, -40 C sample 29), so the other DC benches keep the comparator off. The
mismatch samples differ from those before the change, because each added
device draws its own mismatch and moves every later device's draw: the
lowest DNL of a sample moved by up to 0.45 LSB, and the worst sample from
-0.78 LSB (of the 78 that gave a value before) to -0.61 LSB (of all 80 after).
At tt the monitor's trip moved by 0.02 mV and the power-down current from
1.510 to 1.488 nA (``vdd_monitor`` and ``pd`` at tt, one run each).

Attempts that did not help, each timed on the dnl bench at tt (58 s of CPU as
built): a gmin factor of 100 (67 s), Newton for 300 iterations before gmin
stepping (71 s), no gmin stepping (the operating point failed), one transient
from code 31 to code 224 in place of the second operating point (153 s), a
nodeset of the 249 core nodes outside the array from a converged run (98 s,
1,307 iterations for each operating point), and a DC ramp of VDD from 0 in 27
steps in place of each operating point (177 s).

Supply ramp at slow with the coarser step estimate
--------------------------------------------------

The clean-clone CI run of commit c605ba5 (the pull-downs above) ended
SIGNOFF FAIL for ``zarva_ladder`` on one run: ``supply_ramp`` at slow stopped
with "timestep too small" on the beta helper ``xqh`` 3.15 us into its 10 us
VDD ramp (about 0.85 V), so ``ready_after_supply`` and
``ready_vdd_10us_ramp`` had no value there. Every other row was met, the 83
dnl runs included. Cause: the same collapse of the step on the helper early in
a VDD ramp that the start-up and rail-order benches met before (above,
"Start-up and rail-order benches stopped in the VDD ramp"), here after the
co-simulated benches were given xtrtol=7 to keep ngspice's default truncation
tolerance (the run of 2d143ba passed with it, before the two devices changed
the step sequence). Fix: the option moved from the shared co-simulation
include into the benches that keep it (function, wake, wake_cases, vref_zero
and the monitor ramps); ``supply_ramp`` runs with the tolerance of 1 that
ngspice sets with XSPICE devices present.

Power-down bench at the sf, -40 C crossing
------------------------------------------

``make crossings`` at dfb388a (cells and benches of 9469d4a): the power-down
bench stopped at sf, -40 C, 2.7 V with "timestep too small" at the monitor's
divider top 4.9 us into its VDD ramp; the other 55 crossing runs printed their
figures. The cause is the same collapse of the step early in a VDD ramp as in
the start-up, rail-order and supply-ramp benches, here on the monitor's
divider. The same folder run again with ``trtol=1`` reads
1.110 nA from VDD and 0.494 nA from VDDL. Not fixed: the bench keeps the
default tolerance, and the crossing stays unmeasured in ``signoff/pending``
until the bench is changed and run again at every corner.

Whole macro on the 100 us ramp at slow
--------------------------------------

``make ramp-100us`` (cells and benches of 9469d4a): the slow run printed READY
at VDD = 2.683 V, but ngspice also printed "Error: time reversal
(5.501058e-05->5.501057828e-05) in Icarus Shim VPI!" 55.0 us into the ramp:
the co-simulated sequencer's time (5.501058080e-05 s) was about 2.5 ps
ahead of the analog time point that followed. Signoff voids a run
with any error, so the row has no figure at slow on this ramp. Not fixed and
not run again (``ramp_100us_slow`` in ``signoff/pending``); tt and fast met
(2.620 and 2.570 V).

Datasheet from the CI run
-------------------------

``make datasheet`` on the clean-clone CI run of 9469d4a stopped with "values.csv
holds row dump_loop_pm at tt twice". Cause: the dump-loop bench prints its
phase margin at codes 0, 128 and 255, so the row has up to three values at one
place, which the script took as a garbled file. Fix: the script keeps the
row's worst value against its one-sided limit (the smallest over a min, the
largest under a max), and still fails for a row with limits on both sides;
tests take unequal values in both orders.

Base-current replica conducting with the supply across it
---------------------------------------------------------

The ``npn_vce`` bench prints the largest VCE of every npn13G2 while its VBE
is above 0.5 V, through a wake-up from the unpowered state, a power-down and a
second wake-up at code 200. On commit 73027dd it failed at the replica of
``base_cancel``: 2.860 V at tt, 2.661 V at slow and 3.186 V at fast
(``signoff sim``, one run at each corner), against the npn13G2 card's vce_max
of 1.6 V. Every other npn13G2 stayed at or under 1.32 V. Cause: the replica's
collector was on VDD. In power-down its base was clamped to VSS and its
emitter left low. At EN the PMOS diode lifted the base within a few
nanoseconds, and the replica charged its own emitter with nearly the whole
supply across it for 4 to 5 ns. In RUN its VCB was 0.31 to 0.64 V.

A cascode whose gate is the replica's own base was ruled out by a DC sweep of
one npn13G2 at 4.8 uA at each corner. VCB would be minus the cascode's VGS,
-0.49 to -0.72 V for a 40/0.5 um device, and at fast the base current rises
from 4.7 nA at -0.4 V to 5.8 nA at -0.5 V and 18 nA at -0.6 V.

Fix: the collector sits under an hv NMOS cascode whose gate is the mirror's
diode node, and the base hangs one diode-connected hv NMOS below that node, so
the collector never rises more than that diode's drop above the base. Base and
collector rest at VSS in power-down. In a bench of the cell alone (helper bias
ramped in over 300 ns, node A held), a 40/0.5 um cascode over a 2/1 um diode
gave VCB of -0.03 to -0.04 V but left the copy into node A 14, 10 and 30 %
above final 1 us after EN (tt, slow, fast), against 4, 3 and 13 % before. The
built 10/0.5 and 1/1 um keep the gate's capacitance near the old one: 6, 3
and 19 %, at VCB of -0.06 to -0.08 V. The replica's VCE while conducting is
1.030, 0.867 and 0.951 V (the ``npn_vce`` deck alone on the sign-off's netlists
at each corner, schematic cells with the extracted array).

With VCB near zero the replica's base current no longer falls with avalanche,
so the copy into node A at slow rose from 21.1 to 25.0 nA (cell alone), nearer
the helper's. ``signoff sim`` at each corner:
``unary`` 0.145, 0.073 and 0.164 % (0.114, 0.050 and 0.164 % in the clean-clone
CI run of 9469d4a) and 0.167 % at slow, 85 C (0.186 %); ``wake`` 1.343, 1.529
and 1.336 us (1.344, 1.56 and 1.337 us); ``active`` 106.7 uA at tt. The
operating point of the whole core (the step deck, op alone) at 45 places, five
processes by 2.7, 3.3 and 3.6 V by -40, 27 and 85 C, converged at 42 places
with the old cell and at 42 with the new one, failing at different places.

An independent reading of the cell found no fault that breaks a row. XMS
keeps only 0.18 V over its knee at slow, where the replica's current falls
3.7 % under XMS's saturated value; the cell's comment on the cascode's ratios
was corrected from its figures.

Mismatch operating points after the replica change
--------------------------------------------------

The first ``make signoff`` with the new replica (working tree, cells and
benches as committed in eeb227e without its precharge pull-down and its sparse
dnl solver) ended SIGNOFF FAIL for ``zarva_ladder`` on two counts.

- Two of the 80 dnl mismatch samples gave no value (85 C, samples 16 and 38):
  dynamic and true gmin stepping stopped on "singular matrix", source stepping
  failed, and the transient operating point stopped on the monitor's
  comparator bipolar ``xmon.xq1a``. The other 78 read a lowest DNL of
  -0.6148 LSB and a smallest step of 38.06 nA, the same worst sample as the
  clean-clone CI run of 9469d4a. Each attempt below ran all 83 dnl runs again
  from that run's folders, and every failure was at 85 C.

  - a 10 Gohm shunt: samples 16 and 38 converge, 25 and 29 fail;
  - the sparse solver: 14, 22 and 27 fail;
  - the precharge replica stack held at VSS outside PRE by a pull-down on
    PREB (its top rested on leakage with nothing feeding it): 20 fails;
  - that pull-down with a 10 Gohm shunt: 5 fails;
  - that pull-down and a second one on the monitor's divider top: three fail,
    tt among them;
  - that pull-down with the sparse solver and one two-point DC sweep in place
    of the two operating points: gmin stepping failed in two runs, which were
    stopped;
  - that pull-down, added at the end of the cell, with the sparse solver: all
    83 converge;
  - the transient operating point with a truncation tolerance of 1, on four
    of the failed samples: two fail within 11 minutes, and two had not
    finished after 25 minutes and were stopped.

  The pull-down, placed in the middle of the cell, and the sparse solver went
  into eeb227e after an independent reading (node A 73 mV lower at the end of
  PRE at slow in a bench of the cell; wake at slow 1.530 against 1.529 us in
  the whole core). Its clean-clone CI run (of f6f7eb3, 3,926 s, 23,618 CPU
  seconds on eight cores) ended SIGNOFF FAIL: three dnl samples gave no value
  (85 C sample 14 among them), because moving one device redraws the later
  devices' mismatch, and ``mirror_loop`` at tt had not finished its operating
  point after 30 minutes. Both were taken out again. Which samples fail
  follows the netlist and the solver settings, at one to three in 80 at 85 C
  in every trial, so no setting tried here makes the operating point
  converge for any draw. The two samples stay unmeasured and are listed in
  ``signoff/pending``.

- ``npn_vce`` at slow stopped 1.33 us into its supply ramp with "timestep too
  small" on the monitor's bipolar ``xq2a``. The deck had been given a 20 ns
  step bound after runs at tt with 10 and 20 ns had read the same figures; it
  is back at 10 ns, with which it ran at every corner in that CI run.
