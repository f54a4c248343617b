# Model: PLL-mode damping and pull-in

PLL mode closes the loop with R in series with C1 and the pump at ICP_PLL. The model bench reads R, C1 and C2 from
the loopfilter netlist at the corner, ICP_PLL from the detectors bench with INJ_EN low, and the ring gain
|dT_CK/dVCTRL| from the tuning fit at the 600 MHz band. The damping is that of the complex pair of
s^3 R C1 C2 + s^2 (C1 + C2) + K (1 + s R C1), with K = Kvco ICP_PLL / (2 pi 8).

In PLL mode the PFD's REF gate is open, so the plant sets UP at every REF tap fall, and the feedback tap still
counts only inside the window. The detectors bench therefore moves REF, not the feedback tap, for its PLL-mode
cycles, at skews of -1.2, 0 and +1.2 ns.

## Results

`signoff sim signoff/rajtxclock.toml model --corner C -j 1`, model fitted at the corner from the schematic netlists
of the main line (210 kohm zero resistor, capacitors on VDD, ICP_PLL 1 uA, PFD with its PLL-mode REF gate).

| Corner | R (kohm) | I_UP, I_DN in PLL mode (uA) | R ICP_PLL (V) | Damping | Pull-in margin (mV) | Cold start |
|---|---|---|---|---|---|---|
| tt | 210.0 | 1.00, 1.24 | 0.235 | 0.651 | 297.9 | LOCK at 10.46 us, band 6, code 28 |
| ss | 241.5 | 0.71, 0.93 | 0.198 | 0.694 | 196.0 | LOCK at 10.71 us, band 2, code 27 |
| ff | 178.5 | 1.04, 1.27 | 0.206 | 0.570 | 236.2 | LOCK at 10.90 us, band 10, code 28 |

- The pull-in margin is the least distance of VCTRL from either end of the control window (0.30 V and VDD less
  0.85 V) from reset release, at every reference edge.
- Finding 17 of the design review asks for a damping of at least 0.5 with R ICP_PLL under 0.25 V. The model meets it at every corner, with the least damping (0.570) at ff, where R is lowest.
- The pump's source side is about a third higher than its sink side in PLL mode, as its own note gives at DC.

## Earlier fits

- With the PLL-mode skews at 200 ps, the fit read the sides as 1.23 and 1.92 uA at tt and -0.96 and 0.56 uA at ss
  (tree before the main line's CCRO was merged). At 1 uA a 200 ps skew moves only 0.2 fC, which is below the
  steering charge of the pump's switches, so the fit is now taken at 1.2 ns.
- With the pump at about 9 to 10 uA in PLL mode and a 200 kohm resistor, the ss cold start ran VCTRL to the supply
  and row pullin_margin read -850 mV.
- On the tree before the main line's CCRO was merged, the tt cold start chose band 6, whose 600 MHz point sat at
  0.399 V, only 77 mV above VLOW. The pull-in overshot to the window's end (margin -0.9 mV), VLOW stepped the band
  to 5, and LOCK came at 11.66 us. The CCRO on the main line puts band 6's point at 0.647 V.
