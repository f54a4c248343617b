# Phases testbench

The phases testbench holds the CCRO, the CK buffer and the serializer load, and measures the CK duty and the spacing
of the 18 CCRO edges at 600 MHz. It runs under signoff with the corner's models and one mismatch sample a run. The
divider is wired as in the top level, so PB2 drives its select gate and a 5 fF wire besides the buffer, and PA1, PC2
and PC0 drive its clock and window inputs with their wires. PLL_EN and INJ_EN are held low. Every other tap drives one
inverter. SEL and REF are held low, so no edge is injected, and OSC_EN rises 0.3 ns into each transient.

## Finding 600 MHz

The deck searches for the band and VCTRL in one transient at 30 ps steps before its measured run. The transient
stops after each probe, the band or VCTRL source is altered, and it resumes, so the ring starts only once. A probe
reads PA0 only once the rises it needs are in, so no measure can fail.

- Band. The first probe reads the second whole period after the release, at band 8 and mid window. Bands step the
  frequency by a near-constant ratio, so ln(f) is a line in the code. The next band comes from that line, first
  with an assumed 7.5 % a band, then with the slope of the last two probes, until the code repeats. The band kept
  is the one whose mid-window frequency lies nearest to 600 MHz in ratio.
- VCTRL. The first step assumes that ln(f) falls by 0.135 over the whole window, which is what the earlier
  searches found at tt, ss and ff. A secant on ln(f) then runs until the frequency is within 0.3 %.

Every probe after the first reads the first two whole periods after its change. The ring settles within a period
of a VCTRL step and to 0.1 % within a period of a band step, so these readings agree with those of a fresh start.

The measured run starts the ring again at the setting found, settles for 8 ns and runs 7 ns more at 10 ps steps.
It prints the band, VCTRL, the CK frequency and the buffer power, and writes the nine ring nodes, VLOC, CK, VDD and
PB2 to phases.txt. The note on bench CPU time gives the cost of each part.

## Figures

The post script (rajtxclock.post_phases) reads phases.txt from the run folder.

| Figure | Meaning |
|---|---|
| duty_pct | CK high time over whole cycles after 8 ns, read at VDD/2 |
| spacing_error_pct | worst deviation of the 18 edge spacings of A0 to C2 from a period over 18, in percent of a period over 18 |

Ring nodes swing to the local rail, so their edges are read at half of the mean VLOC. The script fails when CK is
more than 2 % away from 600 MHz, because then the search found no setting and the figures would belong to another
frequency.

## Results

The CCRO schematic was still changing while these runs were made, so the figures below describe the CCRO as it
stood, not a final design. The CK buffer and the search behaved as intended in every run.

| Run | Band | VCTRL (V) | CK (MHz) | duty_pct | spacing_error_pct | Buffer power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, nominal (development runner) | 8 | 0.560 | 598.1 | 45.8 | 107.5 | 0.78 | 77 |
| tt, 10 mismatch samples (signoff sim) | 8 | 0.442 to 0.534 | 598.6 to 600.7 | 45.2 to 46.5 | 98.7 to 111.8 | 0.78 to 0.79 | 38 a sample |
| ff, nominal (development runner) | 11 | 0.670 | 599.7 | 44.7 | 86.9 | 0.93 | 114 |

Both rows miss their limits because of the ring nodes, not the buffer. In the nominal tt run the A0 and B2 nodes
are high for 43.4 % of the period at half of VLOC (1.72 V), PB2 for 45.4 % at VDD/2, and CK for 45.8 %. The early
node falls that shorten the high time also put the falling edges up to about 12 degrees ahead of their places,
which is the spacing error.

At ss the run stops before its first transient. The kit's ss models give nfet_01v8 a negative Dsub, which ngspice
treats as fatal, when the finger width is 0.42 um and L is 1.68 um or more. The longest band capacitors of the CCRO
have that shape.

The CPU times of the development runner include about 10 s of model loading. At ff every transient starts with an
operating point that needs source stepping, which makes that corner the slowest. The note on bench CPU time gives the present costs.
