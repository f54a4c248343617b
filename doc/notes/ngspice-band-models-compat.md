# Band devices and ngspice's compatibility mode

The complementary band units of the CCRO use pfet_01v8 at W = 1.26 um in three fingers and L of 1.04 to 1.41 um. In a
plain ngspice run at tt, such a device lands in a bin of the kit's pfet model whose saturation velocity comes out
negative at 27 C, and ngspice stops with a fatal model-check error. With `set ngbehavior=hsa`, which sign-off and its
benches put in every run's start-up file, the same netlist simulates at tt, ss and ff.

The detector-and-pump bench wrote a start-up file of its own into its run folder to keep ngspice on one thread.
ngspice then read that file in place of sign-off's, lost the compatibility mode and failed on every run. The bench no
longer writes one. Development decks that run ngspice by hand need the same line in a `.spiceinit` beside them.
