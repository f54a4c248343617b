rajtxclock datasheet
====================

rajtxclock multiplies a 75 MHz reference by 8 to give the complementary 600 MHz CK and CKB of a half-rate 2:1
serializer. It is a multiplying DLL on a cyclic-coupled ring oscillator: every eighth CK cycle the reference edge
replaces one edge of ring A, and a charge-pump loop trims the ring so that the replaced edge and the reference
coincide. A background trim of the pump offset, run by the logic, removes the static phase offset that is left.

Every figure below is from the schematic (transistor netlists made from the xschem cells, with junction areas and
estimated wire loads). Nothing is drawn or extracted yet, and the logic, the model and the edge combiner are not
built yet, so no figure comes from them. Each figure names the run that made it. Runs named ``signoff sim BENCH``
are the project's sign-off benches run one at a time (``signoff sim signoff/rajtxclock.toml BENCH --corner C``);
runs named ``dev/NAME`` are block benches in benches/dev.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.71 V
     - 125 C
     - high R, high C
   * - ff
     - ff
     - 1.89 V
     - -40 C
     - low R, low C

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - REF
     - in
     - 75 MHz reference, full swing
   * - IBIAS
     - in
     - 20 uA bias current into the pin
   * - CK, CKB
     - out
     - 600 MHz complementary clock, each into the serializer's clock input stage (about 40 fF of gates and 50 fF
       of wire)
   * - BAND3..BAND0
     - in
     - band code, 0 fastest, 15 slowest
   * - TRIM5..TRIM0
     - in
     - pump offset trim, 32 balanced
   * - OSC_EN, PAT
     - in
     - OSC_EN low holds a start pattern of the 200 degree mode on the three muxes, PAT picks one of two patterns
   * - PLL_EN
     - in
     - enables the PFD; its rise, retimed on REF, realigns the divider
   * - INJ_EN
     - in
     - MDLL mode: injection on, filter resistor bypassed, pump at ICP
   * - PRESET
     - in
     - holds VCTRL at VPRE
   * - DIV
     - out
     - CK divided by 8, 50 % duty, whenever OSC_EN is high
   * - BB
     - out
     - 1 when the reference edge came before ring A's feedback edge in the last window
   * - ORDER2..ORDER0
     - out
     - coupling-mode code sampled on A0: ORDER0 = 0 and ORDER1 = 1 in the 200 degree mode
   * - VLOW, VHIGH
     - out
     - VCTRL within 50 mV of the low or high end of the control window (0.30 V to VDD - 0.85 V)

Until the logic is built these are the top level's own ports, driven by the benches.

Results
-------

RESULTS_TABLE

Blocks
------

BLOCKS_TABLE

Trim ranges
-----------

TRIM_TABLE

Register map
------------

The register block belongs to the SystemVerilog logic, which is not built yet. Its map is planned as below.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Contents
   * - 0
     - CTRL
     - enable, restart, manual band, manual trim, trim freeze
   * - 1
     - STATUS
     - LOCK, FAULT, sequencer state
   * - 2
     - BAND
     - band code (read, write in manual)
   * - 3
     - TRIM
     - pump trim code (read, write in manual)
   * - 4
     - FAULTS
     - wrong mode, band range, PLL timeout, trim end, loss of lock (sticky, write 1 to clear)
   * - 5
     - ORDER
     - last order code, retries
   * - 6
     - COUNT
     - last DIV count
   * - 7
     - ID
     - design revision

Area
----

No block is drawn yet, so no area is given.
