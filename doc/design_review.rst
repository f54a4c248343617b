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
     - Row edge_spacing (phases bench). The fault straight_closure restores the straight closure and must fail
       edge_spacing_typical, the same limit at tt without mismatch.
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

Review of the first landing
---------------------------

The schematics, benches, pending list and sign-off figures of the first landing were read as at a design review,
and its CI was run again on a clean clone. Each row gives the failing case from those figures, the fix and the run
that covers it now. Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The REF stage copied A2's load and swing but not its edge. RS fell in 120 ps from a sharp REF while A2, pulled
       first by C1's coupling inverter, falls in 235 ps, so the taps tied while the mux answered RS sooner. With the
       PFD and pump balancing about 38 ps off a tap tie at code 32, the worst seed left the injected edge 54.9 ps off
       at the flip code at tt and the flip code ran to an end of the trim in 3 of 10 seeds.
     - high
     - Two causes were found and fixed. The PFD's complementary outputs led by 21 to 24 ps at the end of each pulse,
       so the pump's source side lost about 1.8 fC a cycle in a gap with nowhere to steer. Its switches now take
       their gates through two small inverters, which moved the code-32 balance from -37.8 ps to about -10 ps. RS's
       stage is now driven from an A1-like edge (REF through two ring stages loaded like A1), and a small gate load on
       PA2 ties the bang-bang sampler where the mux answers. Driving RS's coupling inverter from C1 copied A2's edge
       best but was dropped on a share reading that later proved faulty, so it stays to be tried again.
     - Rows static_phase_offset and trim_span (pfdcp bench, which now prints the offset at the taps and at A0
       apart). Both are met at every corner: the worst of 10 seeds is 6.1, 7.2 and 7.2 ps at tt, ss and ff, and the
       flip code stays at least 18 codes from either end.
   * - 17
     - A band chosen at one supply and temperature can't hold at another. The filter was referenced to VSS while the
       header is a PMOS from VDD, and the header works in triode.
     - high
     - The loop filter's capacitors now return to VDD, so a supply step leaves the header's Vsg where the loop put it
       (1.6 mV of Vsg for a 180 mV step, against 177 mV before). VLOW, VPRE and the window's fast end are stated
       against VSS, VHIGH and the slow end against VDD. The band's header range is not yet wide enough: band 8 covers
       14 % at tt and 10.5 % at ss against about 40 % and 34 % needed for a step, the search error and the remaining
       drift (supply 14 % and temperature 8 to 17 % at a held Vsg). A weaker header with a wider ring covered the
       range but cost injection share and edge spacing, so it was withdrawn. A third attempt on the REF stage rail
       design met the range at every corner and dropped the injection share to 0.07 to 0.11.
     - The ccro bench prints supply_sensitivity_pct and temp_drift_pct. The logic bench's drift case (model) locks
       at 1.89 V and -40 C and drifts to 1.71 V and 125 C. Listed in the pending list (drift).
   * - 18
     - The lock run could not fit CI at the step density that jitter needs: 50 minutes a corner recorded at 100
       steps a CK cycle, twice that at 200.
     - medium
     - The lock run is split as the specification allows: a free-running search for the VCTRL of 600 MHz, 18
       reference cycles on transistors started in lock at 200 steps a CK cycle with KLU, and a 12-cycle step run. The
       bench prints the CPU time of each part and runs first in CI.
     - CI wall time printed by the CI script. The settling run (behavioural CCRO and divider, the other blocks on
       transistors, the logic by d_cosim) runs in the loop bench beside the lock run (note "Loop settling run").
   * - 19
     - The injection share read 0.18 at tt and 0.08 at ss against 0.24 to 0.30 planned.
     - high
     - The circuit was not the cause. The ccro bench compared the injected run with a reference run whose REF history
       differed, and RS's own level moves the ring through the deselected mux branch. The reference run now carries
       the same REF edge with SEL low, and beta is read from REF's lead at the mux: 0.28 at tt and 0.27 at ss with
       the new REF stage. RS's level still slows ring A by about 0.8 % while RS is low, a mux fault that stays open
       because moving the select devices to the output spoiled the edge spacing at ss.
     - beta printed by the ccro bench at every corner; row model_agreement.
   * - 20
     - One trim code served every corner: code 3, tt's flip code, left 70 ps of phase error at ss.
     - high
     - The lock runs start from the band and trim that the logic settles on in the model's cold start at the corner.
     - Rows lock_corners, lock_hold, window_margin and det_jitter (lock run at every corner). The cold start locks at
       every corner and gives the codes, but the 18-cycle lock runs still miss these rows because they close the loop
       with the ring hundreds of ppm off (pending list).
   * - 21
     - PLL mode was built but never run, with a damping of 0.18.
     - high
     - ICP_PLL is 1 uA and R 210 kohm, so R*ICP_PLL is 0.20 to 0.24 V and the PLL-mode damping with the model's
       fitted gain is 0.65, 0.69 and 0.57 at tt, ss and ff. Running PLL mode in the model also showed that the PFD
       lost REF once it left the injection window, so a band a few percent off ran VCTRL to the slow end. The PFD's
       REF side now sees every REF edge while INJ_EN is low and the feedback side keeps the window, so PLL mode has
       frequency detection. Its MDLL-mode pulses are unchanged within 0.25 ps.
     - Rows pullin_margin and lock_time (model cold start with the logic at every corner); PFD block bench in PLL mode.
   * - 22
     - CK duty reached 52.25 % in one seed at ss.
     - medium
     - The buffer's first-stage pfets were widened from 1.5 and 4.5 um to 1.8 and 5.4 um, which gives 50.3 to 51.5 %
       at ss, with tt and ff inside.
     - Row duty (phases bench, 10 seeds at every corner).
   * - 23
     - The CCRO's schematics were written by a program and said so.
     - low
     - The writer is gone. The sheets are the source, with the reasons for the sizes beside the devices. The netlist
       was unchanged by the move.
     - Read at the next review.
   * - 24
     - The header can't saturate inside the window, so a VDD-referenced filter removes only the gate's share of the
       supply term.
     - high
     - The plan no longer claims saturation. The remaining drift at a fixed code is what row 17 sizes the header
       range for.
     - As row 17.
   * - 25
     - A replica REF edge needs C1 in the offset bench.
     - medium
     - The chosen REF stage takes no edge from C1, so the pfdcp slice needs none. If RS's coupling inverter is later
       driven from C1, the slice must move C1 with A2 through the skew sweep.
     - Rows static_phase_offset and trim_span.
   * - 26
     - At an injection share of 0.08 the slow corner's loop was set by beta.
     - high
     - The share was a bench fault (row 19). With 0.27 at ss the model gives an MDLL-mode damping of 0.61, 0.71 and
       0.52 at tt, ss and ff with the pump's ICP of 40 uA, so no pump-current code is needed. The bandwidth is then
       set by the share and reads 6.9 to 8.3 MHz in the model, above the stretch row's 3 MHz.
     - beta from REF (ccro bench); rows random_jitter and model_agreement; stretch row loop_bandwidth.
   * - 27
     - The two lock runs showed the start state, not lock, at ss: a 200 ppm start error leaves 15 to 33 ps of phase
       error against beta.
     - high
     - The VCTRL of 600 MHz is found on transistors to 50 ppm, at both step densities because trap moves the period
       by about 240 ppm between them, reading whole reference cycles after the release has settled. A separate step
       run started in lock gives the cycle-by-cycle correction that the model is compared with.
     - Rows lock_corners, det_jitter, ref_spur, window_margin and model_agreement. On the merged design the loop
       closed with the ring 600 ppm (tt) to 2,600 ppm (ss) slower than the search read it; rows 29 and 30 below give
       the causes and fixes.
   * - 28
     - The lock-time budget was short, and LOCK could never rise at ss from a count of bang-bang sign changes.
     - high
     - LOCK rises after two reversals of the background trim's direction with VLOW and VHIGH low and TRIM off its
       ends.
     - Row lock_time (model with the logic at every corner); logic bench cases.

Review of the merged design's lock runs
---------------------------------------

The CI run of the merged design missed lock_typical and lock_hold, which the first landing had met. Short runs of
the lock deck with the loop open, with INJ_EN alone and with the loop closed were compared edge by edge at tt and
ss. Each row gives the failing case, the fix and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - SEL was the window gate that also makes WIN. It closed about 540 ps after the reference edge, and ring A's mux
       followed SEL through three minimum gates driving a 15.6 um select pfet. At ss the A2 branch was enabled again
       180 ps after A2's next rise, so A0's fall waited for E0 and each injection left the ring 36 ps late: the
       phase error grew to 128 ps. At tt the same cost 28 ps of a 33 ps correction.
     - high
     - SEL is PB2 low, half a ring period from B2's fall eight edge spacings before A2's fall to its rise one after,
       on an input of its own; WIN keeps its gate. The select path has four NAND2s in parallel on each of E0B and
       E1B. The pfdcp bench places SEL at PB2's edges.
     - Rows lock_corners, lock_hold, window_margin (lock run at every corner, now 323 to 348 ps); note
       "Lock run: the select window closed at the mux after A2's next edge".
   * - 30
     - The lock run did not start where its search had read the ring. The REF stage pulls the free ring by an
       amount that depends on the ring's phase against REF, so moving OSC_EN by the search's phase error left the
       first edge 18 ps off at tt; and C2 sat 2 to 3 mV under C1 when the bypass closed.
     - high
     - The search moves OSC_EN with VCTRL and runs with the bypass closing where the loop will close, reading the
       periods after it. The lock run starts from the last search run's own point, and carries the +100 ps step at
       its end, so the step response starts from lock.
     - Rows lock_typical, lock_corners, lock_hold and model_agreement (lock run); the search's
       start_error_ppm and start_phase_ps.
   * - 31
     - The model's tuning fit put the slope at the lock point 38 % high at tt and 43 % high at ff, so its step
       response overshot the transistors' by up to 20 % of the step.
     - medium
     - The tuning fit reads five control voltages and takes nine terms.
     - Row model_agreement; note "Model: tuning slope at the lock point".
   * - 32
     - REF's own edges move the ring in lock. The REF stage draws its edges from the ring's rail VLOC, and RS's level
       changes A0's load through the deselected mux branch, so the CK period holding REF's rise is 23 ps long at
       tt. CK's TIE was 42.5 ps at tt and 62.7 ps at ss, and the reference spur -33.4 and -28.9 dBc.
     - high
     - Not fixed in the design yet. A REF stage on a rail of its own with branch 1's select devices at the output
       met det_jitter (18.5 to 21.7 ps) and ref_spur (-43.2 to -45.0 dBc) in the lock runs at every corner, but
       with SEL from PB2 it moved the injected edge's static phase offset to -14.7 ps at ff and past 10 ps in
       three of ten samples at tt, so it was taken out again. A second version holds branch 1 past the injected
       edge and delays PA2 on the local rail in place of xrcpa2; it put the nominal offset within 2 ps at every
       corner, but its CI run (commit 46d9b04) missed the row at ss under mismatch (11.3 ps), so it is not in the
       design either.
     - Rows det_jitter and ref_spur (pending list); note "REF stage: its own rail, and RS off A0's load".

Review of the settling run
--------------------------

The settling run (behavioural CCRO and divider fitted at the corner, the other blocks on transistors, the logic in
Icarus) ran at tt, ss and ff from the loop bench's codes and searched VCTRL, on the design with the REF stage on its
own rail (row 32). Both findings below lie in the logic and the model's pump fit, which that design did not change,
and neither fails a row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The background trim decides every 16 reference cycles, but the loop's response to one code step is still
       moving after 16 cycles, so the trim overshoots and cycles through three codes with a period of 64 cycles.
       The locked phase error swings by 2.4 to 3.2 ps with it. The model's cold start shows the same with two codes.
     - low
     - Not fixed yet. A longer decision (32 or 64 cycles), a dead band on the BB sum or a smaller trim step, each
       to be checked against the trim's tracking of drift.
     - Settling run's settle_swing_ps and settle_trim_min and settle_trim_max (loop bench); note "Loop settling
       run".
   * - 34
     - The cold start's trim comes from the model's pump balance, fitted with VCTRL at the window's middle. In the
       loop the transistors balance 1 to 4 codes lower (about 1.3 ps a code), so the background trim walks for up
       to 90 cycles after lock at ff.
     - low
     - Not fixed yet. Fit the pump's balance at the lock point's VCTRL.
     - Settling run's settle_trim_min and settle_trim_max against start_trim (loop bench).
   * - 35
     - The fit's tuning bench holds REF still and loads the taps with bench inverters, so the fitted ring runs 0.90
       to 0.95 % faster at a given VCTRL than the transistor ring in the loop deck, where REF's edges pull the ring
       through the REF stage and the taps drive the buffer. The model's lock VCTRL is 36 to 45 mV above the
       transistors' at tt, ss and ff, which moves its pull-in margin and cold-start VCTRL by as much.
     - low
     - The loop bench's search aims 0.92 % fast on the fitted curve, so it starts near the transistors' VCTRL (note
       "Loop bench time in CI"). The fit itself is not fixed yet: a tuning run with REF running and the buffer on
       the taps.
     - Loop bench's start_vctrl_v against the fitted guess; note "Loop bench time in CI".
   * - 36
     - The first layout of the CCRO runs at 0.42 of its schematic (band 0 at the fast end 413 MHz at tt, 309 MHz at
       ss on the extracted netlist), so no band reaches 600 MHz at tt. Every node wire is a 168 um bus in a channel
       with risers across it, about 80 fF a node against the schematic's 4 fF.
     - high
     - Not fixed yet. Short node wires (each node's loads within its slice and its neighbours'), and the ring resized
       for the extracted load.
     - Row band_high_drawn (signoff/ccro.toml, ccro bench on the extracted CCRO); note "CCRO layout".

Review of the third landing: the ring's rail
--------------------------------------------

The landed design, its lock waveforms and the drift case of the logic bench were read again. The header in triode
passes the supply to the ring, so a band chosen at one end of the supply and temperature range can't hold lock at the
other. The fix is a regulated rail, and the four findings after the first follow from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The header (pfet_01v8_lvt 80/0.35 in triode, 0.13 V across it at tt) passes VDD to VLOC, 14 % of frequency
       over 1.71 to 1.89 V at a fixed band. Band 8's range is 14.4, 10.5 and 17.3 % at tt, ss and ff against 40.2,
       33.9 and 43.3 % needed, so the drift case loses LOCK. A header in saturation would leave about 1 kOhm on the
       rail, and one 36 fC correction would then cost about 40 ps of phase.
     - high
     - The header becomes the pass device of a regulator (cell regulator) that holds VLOC at 1.15 times VCTRL,
       referenced to VSS, with about 30 pF on VLOC. The cell and its bench are built (note "Regulator of the
       CCRO's local rail"). The loop around it (filter on VSS, the control's new sign, window, vmon, pump, logic
       and model) is built and recorded in history (pending item regulated_rail) but not in the product yet. On it
       the pump's sink switches were lengthened to L 0.8, and with PREF and PA2 each driven by three taps
       static_phase_offset and trim_span are met on the pfdcp slice, but the added taps load three ring nodes of
       nine, and edge_spacing misses at tt and ff, since the ring's switching point on the regulated rail sits
       below VLOC/2 in the cold. The drift cases of the logic bench pass on it.
     - Regulator bench rows regulator_supply (missed at the top of the window, the header's dropout at 1.71 V) and
       the others of the regulator; the drift cases of the logic bench once the loop is on the regulator.
   * - 38
     - A regulator whose loop crosses over at 10 to 40 MHz behind 20 pF leaves 800 to 200 Ohm on the rail, so 8 to
       32 ps of each 30 ps correction comes back and beta falls to 0.18 at best.
     - high
     - The regulator is specified by the phase lost by the next reference edge to 36 fC drawn in 100 ps. Its error
       amplifier has an integral zero near 30 MHz, so its gain below that pulls the dip's integral back within the
       13.3 ns, and a current-mode gate drive keeps the gate's pole near four times the crossover.
     - Rows regulator_phase_light, regulator_phase_heavy, regulator_dip, regulator_margin_light and
       regulator_margin_heavy (regulator bench); beta on the ccro bench at the next reference edge once the ccro
       bench runs on the regulator.
   * - 39
     - A band range of 12 % + D covers the drift one way only: a lock 6 % fast of VPRE that then heats needs 19 to
       24 % of fast headroom against 8 to 11 % left inside VHIGH's guard.
     - high
     - Not in the product yet. The window runs 1.05 to 1.30 V against VSS, the widest the pump's source allows at
       1.71 V, and each band's VLOC range must reach 12 % + 2D + both guards. On the ring resized for the rail the
       ccro bench (development runs on the schematic, not the product) read 55 to 61 % at tt and 65 to 73 % at ff but 41 to 45 % at ss, and the ring's drift at a held
       VCTRL now rises with temperature (13 % at tt, 18 % at ss over -40 to 125 C).
     - Logic bench drift cases in both directions; the ccro bench's range and drift figures.
   * - 40
     - The oscillator gain rises to about 530 MHz/V, so R*ICP_PLL = 0.25 V moves the frequency about 20 % a pulse,
       trips VLOW or VHIGH, and PLL mode steps the band to FAULT.
     - high
     - Not in the product yet. In development runs on the regulated rail the gain measured 1.31 to 1.37 GHz/V at tt, R is 50 kOhm and
       ICP_PLL 1 uA (kick 47 to 64 mV), and vmon reads C1's node behind R.
     - Rows pullin_margin, lock_time and random_jitter (model bench) once the loop is on the regulator.
   * - 41
     - With about 58 fF a node, 734 MHz at ss on the schematic gives 646 to 660 MHz once drawn and with the
       regulator's drop, no margin over band_high_drawn.
     - high
     - Not in the product yet. Ring stages 1.5 times wider, a tap first stage of a third of a ring stage, a band of
       single-finger steps with a span of about 1.85, and 22 fF of wire estimate a node. Band 0 at the fast end then
       read 789 MHz at ss on the schematic with the regulator (development run, not the product), against 726 MHz aimed for the drawing, but the bare
       node stays near 50 fF (35 fF aimed), because the band's 30 devices a node set a floor on its off state.
     - Row band_high_drawn once the layout follows; stretch row band_high_extracted (825 MHz at ss, missed at 789).

Review of the third landing: CI time
------------------------------------

The same review read the CI logs and the model's fit. Two of its findings on CI time are partly repaired; the
lock, settling and step runs are still one bench (pending item lock_settled and the README's CI section).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The model fit was kept in build/fit_cache, keyed on the header's text only, and shared between benches: the
       model bench printed fit_kept = 1 at every corner, and a changed kit or netlist below the header would have
       reused a stale fit.
     - medium
     - The cache and its code are gone: every bench that needs the model fits it in its own run folder (note "Model
       fit in each bench's own folder"). Not built yet: the stored tt fit that the logic bench reads does not carry
       the hash of the netlists it came from.
     - Read in rajtxclock/model/fit.py (no cache path remains); the stored fit's hash check and its test are still
       to come with the logic and model repairs.
   * - 43
     - CI did not close its budget: the loop bench took 19 to 26 minutes a corner, a fault that moves a model row
       reran the model bench at three corners, and the drawn CCRO's ccro bench hit its 45-minute limit at ff.
     - high
     - The drawn configuration's ccro bench runs the top band at the fast end only, with its run length sized from
       measured periods, in about a minute of CPU a corner (note "ccro testbench: the drawn CCRO's top band alone"). The circuit faults
       fail rows of their own at tt (edge_spacing_typical, lock_time_typical), so each reruns one bench at one
       corner, 239 s for the three one after another (note "Circuit faults on typical-corner rows"). The lock run
       prints phase_drift_ps. Not done yet: the lock, settling and step runs as benches of their own, and a search
       that starts from the fit's answer.
     - CI wall time printed by .ci/run.

Corner crossings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - With PB2 also driving the divider's select gate, CK duty read 47.55 % at ss, 1.71 V, -40 C.
     - medium
     - CK tap's VDD stage five times wider; buffer first-stage pfets 2.35 and 7.05 um.
     - Rows duty_cold_crossing and duty.
