# VCTRL monitor: threshold references

The two thresholds come from resistor ladders across the supply, not from a bias current through a
resistor. The high-resistance poly has a body temperature coefficient of about -2.5e-3 per kelvin, so a
20 uA-derived I x R reference of 0.35 V would fall to about 0.26 V at 125 C, outside the control
window. A ladder ratio does not move with temperature or sheet resistance.

- VLOW compares against 0.194 VDD. The error against an absolute 0.35 V is at most 17 mV over the
  supply range.
- VHIGH compares against 0.497 VDD, which equals VDD - 0.90 V at 1.80 V. It sets at VDD - 0.857 V
  at ss (1.71 V, 125 C), only 7 mV inside the window end, and at VDD - 0.948 V at ff (1.89 V, -40 C).
- Hysteresis comes from one 1/100 VBN unit (0.2 uA) sinking from the reference node. For VLOW it is
  on while VLOW is low, for VHIGH while VHIGH is high, which gives about 17 and 24 mV at tt.
