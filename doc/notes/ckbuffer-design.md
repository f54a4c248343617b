# CK buffer

The CK buffer takes the full-swing PB2 tap of the CCRO and drives CK and CKB into the clock input stage of the
half-rate serializer. Both outputs run on VDD. The local-rail first stage that the architecture asks of every ring-node
receiver is the tap inside the CCRO, so the buffer sees a 0 to VDD edge. PB2's tap (ccro_cktap) has a VDD stage five
times the other taps' (a 10/0.15 pfet and a 5/0.15 nfet), since it drives this buffer, the divider's select gate and
its wire.

| Port | Dir | Function |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V |
| VSS | supply | ground |
| IN | in | PB2, full swing |
| CK | out | IN through four inverters |
| CKB | out | IN through three inverters and an always-on pass gate |

## Design

Each output has its own chain from IN, so neither branch loads the other. The CK branch is four inverters tapered
by about 2.4 a stage. The CKB branch has one inverter less and an always-on transmission gate in place of the second
inverter, so both branches have four stages of nearly equal delay. Every inverter after the first has Wp/Wn = 3, which balances rise and fall at tt. The first stages have
Wp/Wn = 3.9 (CK) and 4.7 (CKB), which sets the CK duty (see the note "CK duty at the slow and cold crossing"). Because the stages alternate edge direction and have
nearly equal fanout, the residual rise and fall asymmetry of one stage is cancelled by the next, and this holds at
every corner.

The pass gate and the inverter it stands for drift apart over process and temperature. A cross-coupled inverter pair
between the two stage-3 outputs (CK3 and CKB3) holds their crossings together, so CK and CKB cross within a few ps at
every corner.

| Stage | CK branch Wn/Wp (um) | CKB branch Wn/Wp (um) |
|---|---|---|
| 1 | 0.6 / 2.35 | 1.5 / 7.05 |
| 2 | 1.1 / 3.3 | pass gate 1.8 / 2.6 |
| 3 | 2.5 / 7.5 | 2.5 / 7.5 |
| cross-coupled pair on CK3, CKB3 | 2 / 6 | 2 / 6 |
| 4 | 6 / 18 | 6 / 18 |

All devices are nfet_01v8 and pfet_01v8 at L = 0.15 um. The stage-1 gates load the PB2 tap with about 18 fF, estimated from their gate area.

## Load

The serializer input stage (benches/serializer_load.sp) holds two slices, for the true and the complement data of
the differential driver. Each slice has a latch on each data path (clocked input and feedback transmission gates) and
the 2:1 output mux. CK and CKB each see the same set of gates, 18 um of nfet and 27 um of pfet, plus a 50 fF wire.
The switched charge measured on a CK edge (benches/dev/ckbuffer_loadcap.sp, tt) is 90 fF on each line, that is
40 fF of gates and the 50 fF wire.

## Results

From benches/dev/ckbuffer_tb.sp (`benches/dev/ckbuffer_run.sh benches/dev/ckbuffer_tb.sp CORNER`, nominal devices),
with PB2 replaced by a 600 MHz pulse through a kit inverter sized like the CK tap's VDD stage, 5 fF of wire on IN and
the serializer load on both outputs. The divider's select gate is not on IN there. Duty is read at VDD/2. Skew is CK rising less CKB falling, and
CK falling less CKB rising.

| Corner | IN duty (%) | CK duty (%) | Skew rise (ps) | Skew fall (ps) | IN to CK rise / fall (ps) | CK 20-80 % rise / fall (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 49.52 | 48.92 | -0.4 | 2.4 | 215 / 205 | 52 / 49 | 0.82 |
| ss | 49.86 | 48.85 | -1.3 | 3.6 | 277 / 260 | 60 / 63 | 0.75 |
| ff | 49.34 | 48.77 | 4.0 | -2.1 | 170 / 161 | 44 / 37 | 0.89 |

Power is the buffer's own supply, which charges the load gates and wires of both outputs. The 1.5 mW budget holds at
every corner.

With the first-stage pfets at 1.5 and 4.5 um, ten mismatch samples at tt (tt_mm, seeds 1 to 10) moved the duty by
-0.21 to +0.49 points, and the skews stayed within 2.6 ps. That run was not repeated with the present sizes.

In the phases testbench the CK duty follows the duty of PB2 itself, less 0.3 to 1.3 points from the buffer. Those
figures are in the note "CK duty at the slow and cold crossing".
