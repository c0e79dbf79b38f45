zarva-ladder datasheet
======================

zarva-ladder is an 8-bit programmable reference current for the battery
charger on IHP SG13G2. It sinks 0 to 25.5 uA in 100 nA steps into a
diode-connected load, from a 2.7 to 3.6 V analog rail and a 1.2 V logic
rail, over -40 to 85 C. It is a hard macro with a power-down state and a
sequenced wake-up.

A two-stage op-amp forces VREF across a 375 kohm rppd resistor through an hv
NMOS, and a cascoded hv PMOS mirror turns the resulting 3.2 uA into node A.
An npn13G2 mirror, whose bases are driven by one emitter-follower beta
helper, copies it into a 3+5 segmented array: seven unary segments of 32
units and binary bits of 1, 2, 4, 8 and 16 units, with ten separately
written npn13G2 in every unit. A replica of the helper cancels its base
current at node A, with its collector under an hv NMOS cascode of its own.
Every collector of the array sits near 0.4 V under an hv NMOS cascode, and
each segment is steered by an hv NMOS pair to IOUT or to DUMP, which a
unity-gain buffer holds at the IOUT voltage. The sequencer keeps every
segment on DUMP until the bias has started, then loads the code through the
thermometer decode.

The npn array is drawn as a common-centroid matrix with a dummy ring (see
the design document "Drawn npn array"), and every bench of the macro
simulates its extraction in place of the generated netlist.

Block diagram
-------------

::

    VREF --> vi_opamp --> MN --> rppd 375k --> VSSR          3.2 uA = VREF / R
               ^ start_bias (BOOST)
    cascoded PMOS 1:1 mirror --> node A --> npn_mirror (beta helper) --> BASE
        nodea_precharge (PRE) --^   ^-- base_cancel                     |
                                                                        v
    REF cascode <-- npn_array: REF 32u, S0..S6 32u each, B0..B4 1u..16u
                       | cascodes (VCAS from vcas_bias)
                       v
    steer[12]: level shifter + hv NMOS pair --> IOUT or DUMP
                       ^                                  dump_buffer: DUMP follows IOUT
    zarva_ladder_ctrl --> sg13g2_buf_1 --> level shifters
       ^ VDD_OK (vdd_monitor), BIAS_OK (bias_ready)

    IOUT <-- load: diode-connected hv PMOS 10u/2u and 200 fF, to VDD

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 2.7 to 3.6 V
     - analog rail and ground
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - logic rail
   * - VSSR
     - ground
     - 0 V
     - return of the reference resistor, joined to VSS outside the macro
   * - VREF
     - input
     - 1.2 V
     - reference, gate input
   * - IOUT
     - output
     - VDD - 1.2 V to VDD - 0.1 V
     - sinks 0 to 25.5 uA from the load (the top of the range is code 0)
   * - CLK
     - input
     - VDDL
     - 8 MHz clock
   * - RST_N
     - input
     - VDDL
     - reset, active low, asynchronous
   * - PD
     - input
     - VDDL
     - power-down, active high, asynchronous
   * - CODE[7:0]
     - input
     - VDDL
     - code, sampled on the rising clock edge
   * - READY
     - output
     - VDDL
     - code loaded after wake-up

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 2.7 to 3.6 V
   * - VDDL
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - VREF
     - 1.2 V
   * - CLK
     - 8 MHz (125 ns period)
   * - Load on IOUT
     - diode-connected sg13_hv PMOS, W/L = 10u/2u, with 200 fF of wiring, to VDD

Electrical characteristics
--------------------------

Each figure is taken from a sign-off run, named with the table, at the
corners below and at the crossings that are kept as rows. Its source is one
of:

- schematic: the hand-written cells with the extracted npn array in place,
- extracted array: the extracted npn array alone,
- model: the static-error model (``zarva_ladder/model.py``) with its terms
  from the block benches at the same place, over 10,000 draws with a fixed
  seed.

The unary row is the systematic figure, from the unary bench on nominal
netlists, where the 1 % of the specification holds at the corners. With
mismatch, most parts have a unary segment more than 1 % from the reference
current, because the reference path's mismatch (the 1:1 PMOS mirror and the
op-amp's offset) is common to every segment and to full scale. That common
part moves neither DNL nor monotonicity. The model draws the npn array's
mismatch alone, so the datasheet gives no mismatch figure for the unary
error. A row that the run did not measure is printed with its source and no
value.

.. include:: datasheet_table.rst

Register and sequencer
----------------------

The sequencer (``rtl/zarva_ladder_ctrl.sv``) holds the release
synchroniser, the state, the code register and the thermometer decode. It
runs on CLK from VDDL. Its outputs pass through sg13g2_buf_1 cells and the
level shifters into the analog core. The code's top three bits drive the
thermometer segments (S\ *k* is on while CODE[7:5] is above *k*), and
CODE[4:0] drives B0 to B4 directly. A control at 1 steers its group to IOUT.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Cleared to
     - Function
   * - sync
     - 2
     - 00
     - release synchroniser, sync[1] is EN
   * - vdd_sync, bias_sync
     - 2 each
     - 00
     - synchronisers of VDD_OK and BIAS_OK
   * - state
     - 2
     - OFF
     - OFF, WAKE or RUN
   * - count
     - 4
     - 0
     - periods of WAKE
   * - pre
     - 1
     - 0
     - node-A and VCAS precharge
   * - boost
     - 1
     - 0
     - extra op-amp current from the start bias
   * - seg
     - 7
     - 0
     - S0 to S6
   * - bin
     - 5
     - 0
     - B0 to B4
   * - ready
     - 1
     - 0
     - READY

.. list-table::
   :header-rows: 1

   * - State
     - EN
     - PRE, BOOST
     - Controls
     - READY
     - Next state
   * - OFF
     - low
     - low
     - all on DUMP
     - low
     - WAKE on the edge that raises EN
   * - WAKE
     - high
     - PRE for the first 2 periods, BOOST for the first 5
     - all on DUMP
     - low
     - RUN on the edge that ends 8 periods, if VDD_OK and BIAS_OK are both
       high after their synchronisers; otherwise WAKE again
   * - RUN
     - high
     - low
     - follow CODE on every edge
     - high
     - WAKE when VDD_OK or BIAS_OK is low after its synchroniser

In RUN all twelve controls change on one clock edge. A code that changes
during WAKE is the one loaded at its end.

Pin contract of PD, RST_N and READY
-----------------------------------

- PD high or RST_N low clears every register of the sequencer at once,
  without the clock. EN, PRE, BOOST and READY go low and every control
  returns to DUMP. RST_N does not reach the power-good filter, which lives
  in the VDD domain.
- When both are released, EN rises on the second clock edge and WAKE
  begins. The code loads, and READY rises, on the edge that ends 8 periods
  of WAKE if VDD_OK and BIAS_OK are both high, each through its own
  two-flop synchroniser. Otherwise WAKE starts again, with PRE and BOOST,
  every 8 periods. Release to code load therefore takes at most 10 clock
  periods (1.25 us at 8 MHz) once both inputs are high.
- VDD_OK comes from the supply monitor. A bandgap comparator, which needs no
  VREF, compares a divided VDD with a VBE and delta-VBE reference, with
  hysteresis, and is powered while EN is high. A power-good filter in the
  VDD domain (an RC) raises VDD_OK a fixed delay after the comparator's
  rising trip and clears at once when the comparator falls. A nanoampere
  supply-present comparator holds the filter through power-down, so a PD
  release on a settled supply does not wait for the filter again.
- BIAS_OK is high while a copy of the reference current exceeds a start-bias
  current that needs no VREF, and the op-amp's output stage is off its
  upper rail. Its low is stretched, so a short loss of the bias still
  reaches the logic as a low of at least a clock period.
- Either input falling in RUN drops READY, returns every control to DUMP
  and restarts WAKE.
- With VREF at 0 the reference current never exceeds the start-bias
  current, so READY never rises.
- PD need not be held during a supply ramp, because VDD_OK stays low until
  the filter's delay after the trip.
- A collapse of VDD to about 1 V within 0.1 us in RUN stops the comparator's
  bipolars before its output can fall, so VDD_OK may stay high through such a
  dip. Bias ready still falls, because the reference stops, so READY falls
  and the code is loaded again after a full WAKE. This case has no bench.

The trip points and the filter's delay are in the table above.

Wake-up
-------

At PD release the synchroniser raises EN on the second clock edge. The start
bias, which needs no loop current, biases the op-amp at once, and BOOST adds
to that current for the first 5 periods of WAKE. During the first 2 periods
PRE brings node A up through a source follower to a two-VBE replica level
that errs low and raises VCAS ahead of the reference, so the reference
current only closes the last millivolts. The code loads on the edge that
ends the eighth period, and the output settles from there. The wake bench
releases PD 2 ns after a rising clock edge, the slowest phase for the
synchroniser, with the code at 200 and VDD valid for longer than the
filter's delay.

.. include:: datasheet_wake.rst

Curves
------

.. include:: datasheet_curves.rst

.. figure:: npn_array_layout.png

   Placement of the npn array by group, taken from the layout script's own
   placement, above one row at its full width with its Metal2 jogs and
   Metal3 collector lines.
