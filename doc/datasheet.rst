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

The figures per row, with the bench and corner that made each, are in the results table of the README. In short, at tt
on the schematic: the 16 bands span 281 to 980 MHz with 44 % overlap (ccro bench), CK duty is 50.4 to 51.4 % over 10
mismatch samples (phases bench), and the lock run at trim code 3 holds lock with a 5.0 ps phase error, 0.20 mV of
control drift and 4.03 mW of supply power (lock run). At ff the same code gives a 3.0 ps phase error, 20.9 ps of TIE,
-35.7 dBc of spur and 5.03 mW; at ss it leaves a 70 ps phase error (lock runs at ff and ss, schematic). The TIE and
spur rows are not met at tt and ss, and the static phase offset row is not met at the bang-bang flip code (pfdcp
bench); the reasons are in the pending list.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Power at tt
     - Run
   * - ccro
     - 3 x 3 cyclic-coupled rings on a PMOS-headed local rail, 16-code band, REF stage, taps
     - 2.22 mW at band 8, middle of the window
     - signoff sim ccro, tt
   * - divider
     - TSPC divide-by-8, injection window and select
     - 0.22 mW
     - dev/divider_tb, tt
   * - pfd
     - tristate PFD with matched window gates, 281 ps reset overlap
     - 0.04 mW
     - dev/pfd_tb, tt
   * - chargepump
     - current-steering pump, 39 uA (MDLL) and 9.8 uA (PLL), 6-bit trim
     - 0.33 mW
     - dev/chargepump_tb, tt
   * - loopfilter
     - C1 2.07 pF with R 20 kohm, C2 0.29 pF, bypass and preset switches
     - none
     - dev/loopfilter_tb, tt
   * - bias
     - IBIAS mirror, VBN, VBP, VPRE (0.626 V)
     - 0.17 mW with IBIAS
     - dev/bias_tb, tt
   * - vmon
     - VLOW at 0.351 V, VHIGH at VDD - 0.902 V
     - 0.03 mW
     - dev/vmon_tb, tt
   * - bbsampler
     - arbiter and hold latch on the two taps, 3.4 ps worst offset over 10 samples
     - 0.02 mW
     - dev/bbsampler_tb, tt
   * - ordersampler
     - three TSPC flops on A0
     - 0.04 mW
     - dev/ordersampler_tb, tt
   * - ckbuffer
     - split inverter chains to CK and CKB with a cross-coupled pair, serializer loads
     - 0.78 mW with loads
     - signoff sim phases, tt
   * - all blocks in lock
     -
     - 4.03 mW
     - signoff sim loop, tt, trim code 3

The block figures come from each block's own bench; the sum differs from the lock run's because the blocks run at
other conditions there (the CCRO at band 6 near 600 MHz, the pump with the real PFD pulses).

Trim ranges
-----------

.. list-table::
   :header-rows: 1

   * - Trim
     - Codes
     - Step
     - Range
     - Run
   * - Band
     - 16, code 0 fastest
     - 7.9 % (tt), 8.0 % (ss), 8.4 % (ff) at most
     - 281 to 980 MHz at tt, span 3.06
     - signoff sim ccro, each corner
   * - Pump offset trim
     - 64, code 32 balanced
     - 1.45 ps (tt), 1.67 to 1.87 ps (ss), 1.20 to 1.49 ps (ff) with the PFD's pulse widths
     - +46/-46 ps (tt), +59/-57 ps (ss), +39/-40 ps (ff) from code 32
     - dev/chargepump_tb, each corner
   * - Header (VCTRL)
     - 0.30 V to VDD - 0.85 V
     -
     - 17.9 % (band 0) to 12.9 % (band 15) of a band's centre frequency at tt
     - signoff sim ccro, tt

In the detector-and-pump bench, with the real PFD driving the pump, a code moves the lock point by 1.19 to 1.34 ps
at tt and 0.94 to 1.15 ps at ff over the 10 samples (signoff sim pfdcp).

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
