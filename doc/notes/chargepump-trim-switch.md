# Charge pump: trim leg switch and dummy follower

## What was seen

In the first netlist the DN (source) current was 27 uA against 39 uA of UP at code 32, and the dummy
follower left its output about 150 mV below VCTRL.

## Cause

The SKY130 pfet_01v8 has a high threshold at long channel length (about 1.2 V of Vsg at 2 uA for
W/L = 1/1 at tt, and more at L = 4). The PG diode therefore sits near 0.57 V, not near 1.1 V as a
hand estimate with a 0.5 V threshold suggests.

- Each trim leg was switched into PG by a pmos with its gate at 0 V. With PG at 0.57 V that switch
  had almost no gate drive, so most legs carried nothing and PG was starved.
- The follower pair was pfet_01v8 at L = 0.5. With about 1 V of Vsg on the pair, the tail node rose to
  within 0.15 V of VDD at VCTRL = 0.62 V, the tail left saturation and the loop lost its gain.

## Fix

- The trim legs switch into PG with an nmos, driven by the inverted trim bit (six inverters in the
  pump). The leg is enabled while its bit is low, so a higher code still gives less DN current.
- The follower pair is pfet_01v8_lvt (about 0.55 V of Vsg at the pair's current), which keeps the tail in
  saturation up to VDD - 0.85 V.
- The VBP diode was kept at L = 1 and its current lowered to 5 uA, so the NG feed and the follower tail
  mirror it at 4x.

The trim was later split into two halves and the NG feed taken off VBP, as described in "Charge pump: trim step at the PFD's pulse widths"
and "Charge pump: untrimmed offset from the VBP mirror".
