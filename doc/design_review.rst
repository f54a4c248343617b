Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and reported faults with a failing
case each. A second set of cases came later from a reading of the plan and the specification, again without
simulation. The plan was fixed as below. No requirement was eased.

Severity: *high* breaks a binding row or the lock itself, *medium* leaves a row met only by luck of the corner,
*low* costs time or margin.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Three 3-stage rings with a straight cyclic closure lock 120 degrees apart, so every B and C edge falls on an
       A edge and only 6 of the 18 edges exist.
     - high
     - Twisted closure: C_n drives A_(n+1), so the nine coupling inverters form a 9-stage ring and the nodes sit
       40 degrees apart.
     - Row edge_spacing (phases bench). The fault straight_closure restores the straight closure and must fail it.
   * - 2
     - The bang-bang sampler compared raw REF with the gated feedback while the mux compared REF with A2, so at the
       flip code the injected edge sat 27 to 125 ps off (DJ 56 ps, spur -28 dBc at tt).
     - high
     - REF enters through a REF stage on the ring's local rail with A2's band, coupling load and tap. The PFD and
       the BB sampler take the two mux inputs through identical taps and matched window gates.
     - Rows static_phase_offset and trim_span (pfdcp bench, REF stage, mux and taps of the CCRO schematic);
       det_jitter and ref_spur (lock run).
   * - 3
     - A select window decoded from A1 opens 178 ps early at ff or closes on A2's edge at ss.
     - high
     - SEL = EN AND (X OR NOT Y) with X = C2 (phase 160) and Y = C0 (phase 40), so both window edges follow the
       ring. EN changes only while the window term is low.
     - Row window_margin (lock run).
   * - 4
     - One injection removes only beta = 1/(3(1+k)) of the phase error, so the loop is second order and a VCTRL
       offset start overshoots to the window's edge.
     - high
     - Injection is the proportional path and the pump the integral path, G = 0.03 to 0.08. The ccro bench
       prints beta for the model. The lock run starts settled and takes a +100 ps reference step.
     - Bench ccro (beta); rows lock_typical and lock_corners. Row model_agreement comes with the model (not built
       yet).
   * - 5
     - At VDD - 0.5 V the header is nearly off at ss, and PLL-mode kicks of R*ICP = 1.2 V leave the window.
     - high
     - Control window 0.30 V to VDD - 0.85 V. R*ICP_PLL at most 0.25 V. The divider starts on a REF edge.
     - Rows band_low, band_high and band_overlap over the new window (ccro bench). Row pullin_margin comes with the
       model (not built yet).
   * - 6
     - A DIV count under injection reads 64 whenever REF lands in the window, so LOCK can rise 133 ps off, and a
       3 % slow band waits forever in PLL mode.
     - high
     - VCTRL monitor (VLOW, VHIGH), a PLL-mode timeout with a band step, LOCK from bang-bang sign changes with
       VCTRL inside the window and TRIM off its ends.
     - The vmon cell is built. The logic and its bench cases are not built yet (listed in the pending list).
   * - 7
     - The simulation is noiseless, so a retry that releases the same held state lands in the same wrong mode.
     - medium
     - The three muxes hold a node pattern of the 200 degree mode, and a retry starts from a second pattern.
     - Row start_mode (ccro bench, both patterns at bands 0, 8 and 15).
   * - 8
     - A binary band of 6 % steps spans 1.90, which leaves no room for a 2.0 ss-to-ff spread and an extraction
       loss.
     - high
     - Geometric steps of at most 8 %, span at least 3.0 at tt, header range of each band at least 1.25 steps.
     - Rows band_low, band_high, band_overlap; stretch row band_high_extracted.
   * - 9
     - A 64-code pump-trim sweep at 10 samples and three corners costs 90 to 135 CPU-minutes.
     - low
     - The flip code is found by bisection (at most 7 lock points). The full sweep is a make target.
     - Bench pfdcp; the CI wall time printed by the CI script.
   * - 10
     - A VDD-rail buffer on a ring node switching near 0.9 V reads the 1.55 V local swing 40 ps late on the rise,
       giving 45 % duty.
     - high
     - Every ring node and the REF stage drive an identical tap whose first stage sits on the local rail and is sized
       like a ring stage. The phases bench runs at the band and VCTRL that give 600 MHz.
     - Row duty (phases bench, 10 mismatch samples at every corner).
   * - 11
     - Read as a full width, "1.5 times the offset" leaves a seed off the end of a centred trim.
     - medium
     - The range from the middle code to either end is at least 1.5 times the worst untrimmed offset.
     - Row trim_span (pfdcp bench).

Second review
-------------

These cases came from a later reading of the plan and the specification, without simulation. Each was checked on
the schematic where a block bench could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A loop locked at 1.80 V keeps its band code, so a supply that falls to 1.71 V or a die that heats to 125 C
       runs VCTRL to the end of the window and LOCK drops, while every row passes because each run starts afresh.
     - high
     - Not fixed yet. The ccro bench at tt shows header ranges of 12.9 to 17.9 % of a band's centre frequency, and
       band 6, chosen at 1.80 V and 27 C, falls 9.4 % at 1.71 V and about 7 % at 125 C, beyond its range. A wider
       header range at a fixed code, or a band step by the logic while locked, is needed.
     - Listed in the pending list (drift). A run that locks at one extreme and drifts to the other comes with the
       fix.
   * - 13
     - The band search counts DIV before PLL_EN rises, so a divider held until PLL_EN leaves the counter still.
     - high
     - The divider divides whenever OSC_EN is high. PLL_EN's retimed rise only realigns it, and no window opens
       until the realignment is done.
     - Divider block bench (DIV at 50 % before PLL_EN) and the pre-runs of the lock run, which read the ring with
       PLL_EN low.
   * - 14
     - In PLL mode the band steps "toward the count", which gives no direction when VLOW is high with a count of
       exactly 64, and the 2.5 us timeout ends before three 64-cycle counts.
     - high
     - The logic is not built yet. Its rule: step to a faster band on VLOW and a slower one on VHIGH, use the count
       only when neither is high, and time out after three counts plus settling.
     - Listed in the pending list (logic), with a logic bench case at the band boundary.
   * - 15
     - The detector bench drove A2 from a plain ring stage, so the REF stage and A2 looked alike although A2's fall
       is shaped by C1's coupling inverter.
     - high
     - The pfdcp bench now drives A2 from its ring stage and its coupling inverter, with C1 rising one edge spacing
       before A2 falls. It shows the injected edge about 30 ps off at the flip code, because A2's coupled fall is
       slower than RS's. The REF stage must copy that drive (a stage from an A1-like edge and a coupling inverter
       from an edge one spacing earlier). Not fixed yet.
     - Row static_phase_offset (pfdcp bench), listed in the pending list with its figure.
