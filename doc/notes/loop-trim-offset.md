# Lock point at the middle trim code

The lock run at tt with the trim at the middle code 32 held lock (VCTRL drift 0.13 mV) with the feedback tap 37.3 ps
after the reference tap, against the 20 ps row. The pfdcp bench shows the same balance point, 25 to 42 ps at code 32
over its mismatch samples, although the pump on its own bench, driven by ideal pulses, balances within 1.1 ps. The
offset comes from the PFD and pump as they drive each other through the taps and windows; which part of the chain
makes it has not been found yet.

With the trim fixed at 3, the code where the pfdcp bench's bang-bang sign flips at tt, the phase error at tt falls to
5.0 ps. The same code at ss leaves 70 ps of phase error and brings the select edge within 70 ps of A2's edge, so one
fixed code cannot serve every corner. The background trim of the logic settles the code at each corner; until then
the lock run uses code 3, and the offset uses most of the trim's reach on the low side (row trim_span).
