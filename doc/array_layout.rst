Drawn npn array
===============

.. image:: npn_array_layout.png
   :width: 560

The npn array as ``layout/npn_array.py`` places and draws it (``make
layout``): 3,136 sites in a common-centroid matrix, 2,870 npn13G2 in thirteen
groups and 266 dummies in the ring and the spare sites. The map gives each
group its own colour. It is drawn by ``doc/datasheet.py`` (``make
datasheet``), which takes the placement and the wiring from the layout
script's own functions. Below the map, one row is shown at its full width
with the height stretched. Each device's Metal2 jog reaches its group's
Metal3 collector track, 0.22 um wide. A row has thirteen such tracks in
sixteen positions, so that C_REF has empty tracks beside it, and the tracks
are joined by Metal4 straps at the right edge.
The base and VSS lines reach the rows from Metal2 straps at the left edge.

Area and extracted capacitances
-------------------------------

The table below is written by ``doc/array_table.py`` (``build/venv/bin/python
doc/array_table.py build/layout/npn_array.extracted.spice
build/layout/npn_array.gds``) from the project's own copy of the array's
extraction (Magic through ``signoff extract``, capacitance only, no wire
resistance) and the drawn GDS, as the clean-clone CI run of 0517475 built
them. The extraction built again in the working copy from the same layout
script was the same, line for line. The capacitances are wiring only: each
npn13G2's own junction capacitances are in the kit's model. A collector
line's largest coupling is to the nearest track of another group, whose
collectors the cascodes hold at the same 0.4 V.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To VSS (fF)
     - Largest coupling (fF)
   * - BASE
     - 3014.2
     - 2716.3
     - 107.5 to C_S3
   * - C_REF
     - 2183.0
     - 649.5
     - 537.3 to C_B3
   * - C_S0
     - 6295.8
     - 555.9
     - 4023.4 to C_S1
   * - C_S1
     - 8614.8
     - 457.0
     - 4044.5 to C_S2
   * - C_S2
     - 8583.3
     - 397.4
     - 4044.5 to C_S1
   * - C_S3
     - 5688.9
     - 469.2
     - 4033.6 to C_S2
   * - C_S4
     - 8242.1
     - 282.6
     - 4135.2 to C_S5
   * - C_S5
     - 8643.1
     - 303.1
     - 4145.5 to C_S6
   * - C_S6
     - 6298.6
     - 444.6
     - 4145.5 to C_S5
   * - C_B0
     - 683.3
     - 38.4
     - 458.8 to C_S3
   * - C_B1
     - 906.9
     - 87.7
     - 390.2 to C_B2
   * - C_B2
     - 1393.5
     - 204.3
     - 528.1 to C_REF
   * - C_B3
     - 3792.0
     - 175.4
     - 3015.9 to C_B4
   * - C_B4
     - 7092.2
     - 196.8
     - 3731.0 to C_S4

Drawn extent 390.28 x 398.38 um, 0.1555 mm2.

