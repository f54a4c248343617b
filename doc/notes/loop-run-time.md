# Lock run time

The lock run holds every analog block as transistors, about 1,100 kit devices once the CCRO's band became
complementary. At 200 steps a CK cycle its 60 reference cycles are about 96,000 time steps, and ngspice needed over
55 minutes at tt on a loaded machine. The run hit its 60-minute limit before it finished, and the first version of the
CCRO, with half the band devices, took 28 minutes for the same run.

Forcing the fine steps only over the last 16 reference cycles did not help. A pulse source's corners did not become
breakpoints after its first period, and a PWL source with a corner every 8.3 ps made ngspice cut its step after each
corner, giving about four steps a corner.

The lock run then took its longest step as a hundredth of a CK cycle over the whole run, about 48,000 steps, and
CI gave it about 12.5 minutes a corner. It has since been split into the specification's shorter runs at 200 steps a
CK cycle where TIE and spur are read (note "Where the lock run's time goes").
