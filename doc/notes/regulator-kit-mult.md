# Regulator: the kit's devices ignore mult

## Seen

A first regulator sheet set the tail source, the gate-drive mirror and the output capacitor with `mult=` on kit
devices. The operating point showed every one of them at a multiplier of 1: the tail carried a twelfth of its
current, the drive mirror a quarter, and the output capacitor was 1.7 pF instead of 30 pF.

## Cause

The SKY130 device subcircuits as netlisted here (`mult=1 m=1` appended by xschem) do not pass `mult` to the
BSIM model, so `show` reports `m = 1` whatever the sheet says. The same holds for the CCRO's decoupling MD (sheet
`mult=4`), which is why it gives about 0.2 pF.

## Fix

Every size on the regulator sheet is a width with a finger count (`W` and `nf`), and the output capacitor is six
instances of 300/2 with 60 fingers. No device on the sheet uses `mult`.
