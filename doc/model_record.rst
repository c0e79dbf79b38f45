Model record
============

The static model (``zarva_ladder/model.py``) is held here to the transistors where
mismatch makes them differ, which the model's row at tt cannot show. This record is
written by ``doc/model_record.py`` (``make model-record``) outside CI.

The figures come from the clean-clone CI run of 9469d4a. The model's terms are those of
its bench at tt, 2.7 V: sigma of one npn13G2 10.08 %, K = 10, beta 446.6 at VBE 0.5435
V. It takes 10,000 draws with numpy seed 1. The transistor side is the 80 fixed-seed
samples of the row ``dnl_mismatch`` on schematic cells with the extracted array, each
formed from its pair files as the dnl bench forms it.

Note that a sample's seed sets its draw at every place, and the kit's area factor does
not move with temperature, so the 80 samples hold 40 independent draws. A sigma from 40
draws has a standard error of about 11 %, and a mean one of 0.16 sigma.

Major carries
-------------

Sigma of the DNL at each carry from code 32j + 31 to 32j + 32, in LSB.

.. list-table::
   :header-rows: 1

   * - Carry to code
     - Model
     - tt temp=-40 vdd=2.7 (40)
     - tt temp=85 vdd=2.7 (40)
   * - 32
     - 0.253
     - 0.232
     - 0.232
   * - 64
     - 0.252
     - 0.219
     - 0.219
   * - 96
     - 0.249
     - 0.245
     - 0.245
   * - 128
     - 0.252
     - 0.267
     - 0.267
   * - 160
     - 0.251
     - 0.255
     - 0.255
   * - 192
     - 0.252
     - 0.250
     - 0.250
   * - 224
     - 0.252
     - 0.213
     - 0.213

Lowest DNL
----------

Each part's lowest DNL over its 255 steps, in LSB.

.. list-table::
   :header-rows: 1

   * - Statistic
     - Model
     - tt temp=-40 vdd=2.7 (40)
     - tt temp=85 vdd=2.7 (40)
   * - mean
     - -0.290
     - -0.288
     - -0.288
   * - sigma
     - 0.163
     - 0.137
     - 0.137
   * - lowest
     - -1.073
     - -0.615
     - -0.615

Units per LSB
-------------

The model's yield with every group built from K devices a unit, the other terms
unchanged. The area is the matrix of sites that K needs (an even inner square and a
dummy ring at the drawn pitch) with the drawn array's edges for its straps, so only K =
10 is drawn (390.28 x 398.38 um).

.. list-table::
   :header-rows: 1

   * - K
     - Monotonic yield (%)
     - Any DNL below -0.9 LSB (%)
     - Carry sigma (LSB)
     - Devices
     - Sites
     - Area (mm2)
   * - 6
     - 99.26
     - 1.56
     - 0.325
     - 1722
     - 44 x 44
     - 0.0970
   * - 8
     - 99.80
     - 0.56
     - 0.281
     - 2296
     - 50 x 50
     - 0.1245
   * - 10
     - 99.98
     - 0.18
     - 0.252
     - 2870
     - 56 x 56
     - 0.1555
   * - 12
     - 100.00
     - 0.05
     - 0.230
     - 3444
     - 62 x 62
     - 0.1899
