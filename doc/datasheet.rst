rajtxclock datasheet
====================

rajtxclock multiplies a 75 MHz reference by 8 to give the complementary 600 MHz CK and CKB of a half-rate 2:1
serializer. It is a multiplying DLL on a cyclic-coupled ring oscillator: every eighth CK cycle the reference edge
replaces one edge of ring A, and a charge-pump loop trims the ring so that the replaced edge and the reference
coincide. A background trim of the pump offset, run by the logic, removes the static phase offset that is left.

Every figure below is from the schematic (transistor netlists made from the xschem cells, with junction areas and
estimated wire loads) or from the edge-by-edge model fitted on it, and says which. The CCRO is drawn, but its
extracted ring runs at 0.42 of the schematic (band 0 at the fast end at 413 MHz at tt, README section "The drawn
CCRO"), so it can't reach 600 MHz and no figure here but its area comes from it. The edge combiner is not built yet.
Each figure names the run that made it. Runs named ``signoff sim BENCH`` are the project's sign-off benches run one
at a time (``signoff sim signoff/rajtxclock.toml BENCH --corner C``); runs named ``dev/NAME`` are block benches in
benches/dev.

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

These are the analog top level's ports. The SystemVerilog logic (rtl/, top module ``rajtxclock_logic``) drives
BAND, TRIM, OSC_EN, PAT, PLL_EN, INJ_EN and PRESET and reads DIV, BB, ORDER, VLOW and VHIGH; its own ports are REF,
RST_N, the register port (REG_ADDR[3:0], REG_WDATA[7:0], REG_WE, REG_RDATA[7:0]), LOCK and FAULT. The two are joined
in the benches; a single top level comes with the OpenROAD flow.

Results
-------

The figures per row, with the bench, corner and source of each, are in the results table of the README, from the CI
run of commit 5d48dd8 on a clean clone and, for the ccro bench, from `signoff sim` runs of the same circuits with the
present testbench. In short, on the schematic: the 16 bands span 281 to 978 MHz at tt with 45 % overlap and keep 23 %
at ss (ccro bench); CK duty stays within 49.9 to 51.3 % and the edge spacing within 45.1 % over 10 mismatch samples
at every corner, and CK duty is 48.8 % at ss, 1.71 V and -40 C on nominal devices (phases bench, with PB2 loaded as in
the top level); the injected edge's static phase offset at the bang-bang flip code is at most 9.5 ps over 10 samples
at every corner, with the flip code at least 17 codes from either end of the trim (pfdcp bench). In the lock runs on
transistors the reference-to-feedback error stays within 2.9 ps at tt, 10.7 ps at ss and 5.7 ps at ff over the last
16 reference cycles, VCTRL moves by at most 0.86 mV, the select window keeps at least 297 ps from every A2 and RS
edge at the mux, and the IP draws 4.02 mW at tt (loop bench). CK's deterministic jitter (42.1 to 61.1 ps) and the
reference spur at tt and ss (-32.5 and -28.2 dBc) are missed, because REF's own edges move the ring in lock. In the
settling run of the same bench (behavioural CCRO and divider fitted at the corner, the other blocks on transistors,
the logic by d_cosim) a +100 ps reference step settles to within 1 ps of its final band in 24, 27 and 60 reference
cycles at tt, ss and ff. In the model fitted at each corner, the logic takes the IP from reset to LOCK in 10.47 to
10.90 us with VCTRL at least 186 mV inside the control window, the random jitter at ss is estimated at 3.0 ps rms,
and the model's response to a +100 ps reference step follows the transistors' (a step run of its own on transistors)
within 4.1 to 15.6 % of the step.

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
     - 2.26 mW at band 8, middle of the window
     - signoff sim ccro, tt
   * - regulator
     - error amplifier and current-mode gate drive on the CCRO's header, VLOC = 1.15 VCTRL, about 30 pF on VLOC;
       built with its own bench, not yet in the loop (the header is still driven by VCTRL)
     - 0.82 mW (amplifier, bias and gate drive)
     - CI run of d101706, regulator bench, tt
   * - divider
     - TSPC divide-by-8; WIN from PC2 and PC0 for the PFD and BB sampler, SEL while PB2 is low for ring A's mux
     - 0.21 mW
     - dev/divider_tb, tt
   * - pfd
     - tristate PFD with matched window gates, 281 ps reset overlap; the REF gate is open while INJ_EN is low
     - 0.04 mW
     - dev/pfd_tb, tt
   * - chargepump
     - current-steering pump, 39.4 uA (MDLL) and 1.0 uA sink, 1.3 uA source (PLL), 6-bit trim
     - 0.33 mW (first landing's pump, not rerun)
     - currents: DC operating points of the pump and bias netlists at tt (note on the PLL-mode current); power:
       dev/chargepump_tb, tt, first landing
   * - loopfilter
     - C1 2.07 pF with R 210 kohm, C2 0.29 pF, both on VDD, bypass and preset switches
     - none
     - dev/loopfilter_tb, tt
   * - bias
     - IBIAS mirror, VBN, VBP, VPRE at VDD - 1.175 V
     - 0.08 mW with IBIAS
     - dev/bias_tb, tt
   * - vmon
     - VLOW at 0.35 V (from VSS), VHIGH at VDD - 0.90 V (from VDD)
     - 0.02 mW
     - dev/vmon_rails, tt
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
   * - all blocks in the lock run
     -
     - 4.02 mW
     - CI run of 5d48dd8, loop bench, tt, band 6, trim 28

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
     - 7.9 % (tt), 7.9 % (ss), 8.1 % (ff) at most
     - 281 to 978 MHz at tt, span 3.06
     - signoff sim ccro, each corner
   * - Pump offset trim
     - 64, flip near code 27 without mismatch
     - 1.23 to 1.40 ps (tt), 1.67 to 1.88 ps (ss), 1.05 to 1.20 ps (ff) at the lock point
     - about 40 ps (tt), 52 ps (ss) and 33 ps (ff) from code 32 to either end, against a worst untrimmed offset of
       13.9, 19.0 and 11.1 ps
     - signoff sim pfdcp, each corner, 10 samples
   * - Header (VCTRL)
     - 0.30 V to VDD - 0.85 V
     -
     - 18.4 % (band 0) to 12.9 % (band 15) of a band's centre frequency at tt
     - signoff sim ccro, tt

The flip code of the bang-bang sampler lies between codes 18 and 40 over the 10 samples at every corner, at least
18 codes from either end (signoff sim pfdcp).

Register map
------------

The register block sits in the logic on REF. Writes are taken on REF's rising edge; REG_RDATA follows REG_ADDR.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Access
   * - 0
     - CTRL
     - 0 enable, 1 restart (reads 0), 2 manual band, 3 manual trim, 4 trim freeze
     - 0x01
     - read, write
   * - 1
     - STATUS
     - 0 LOCK, 1 FAULT, 7:4 sequencer state
     - 0x00
     - read
   * - 2
     - BAND
     - 3:0 band code on the pin; a write sets the manual band
     - 8
     - read, write in manual band
   * - 3
     - TRIM
     - 5:0 trim code on the pin; a write sets the manual trim
     - 32
     - read, write in manual trim
   * - 4
     - FAULTS
     - 0 wrong mode, 1 band range, 2 PLL timeout, 3 trim end, 4 loss of lock
     - 0x00
     - read, write 1 to clear (sticky)
   * - 5
     - ORDER
     - 2:0 ORDER code at the last check, 5:4 wrong starts
     - 0x00
     - read
   * - 6
     - COUNT
     - last DIV count over 64 REF cycles
     - 0x00
     - read
   * - 7
     - ID
     - design revision
     - 0x01
     - read

Start-up
--------

After RST_N the logic presets BAND 8, TRIM 32 and VCTRL at VPRE for 4 REF cycles, releases the ring and reads ORDER
16 cycles later (a wrong mode restarts from the other held pattern, the third wrong start raises FAULT). A binary
band search then counts DIV over 64 REF cycles five times, PLL mode pulls the ring in until three counts of 64 in a
row with VLOW and VHIGH low, and MDLL mode follows. A binary trim search on the bang-bang sign (16 cycles a step) and
the background trim come last, and LOCK rises after two reversals of the background trim's direction. In the
model's cold start with the logic this took 10.47 us at tt, 10.70 us at ss and 10.90 us at ff (model bench, model
fitted on the schematic at each corner).

Area
----

The CCRO, with its muxes, REF stage, taps, band, decoder, header and decoupling, covers 81,493 um2 as drawn
(layout/ccro.tcl, area from `signoff run signoff/ccro.toml`). The CCRO is drawn, but its extracted ring runs at 0.42
of the schematic (band 0 at the fast end at 413 MHz at tt, README section "The drawn CCRO"), so it can't reach
600 MHz and no figure here but its area comes from it. No other block is drawn yet, so no other area is given.
