# ccro testbench: the first period of a group on the regulated rail

## What was seen
A hand-run copy of the ccro testbench at ss on the regulator (a version still in design before the committed one,
VLOC at 1.50 V at the fast end) read the first code of every group slow. At the fast end band 0 read 764.6 MHz
against 774.2 MHz for band 1, and the steps into bands 4 and 8, the first codes of their groups, were 8.6 % and 8.0
% against about 4.6 % for the others. With VLOC held by a source the same testbench gave even steps of 4.3 to 4.7
%.

## Cause
The held ring draws almost nothing from VLOC. When OSC_EN releases it, its current steps to about 1.2 mA, VLOC dips
and the regulator refills it over several ns, while the first slot of the group was read 4 to 9 ns after the
release.

## Fix
Each group run now waits a further 5 ns (`settle`, set beside the window's ends) before its first slot. In the same
copy at ss the first codes then read about 2 % slow rather than 4 to 6 % (steps of 6.6 % into band 4 and 6.5 % into
band 8), so the regulator in that version was still settling. The committed regulator behaves alike: at ss
(/work/runs/ringrail/ccro_ss) the steps into bands 4 and 8 are 6.7 and 6.8 % against about 4.5 % elsewhere. The
settle adds about 40 ns to the eight group runs together, and a longer one costs in proportion, so the wait should
be set from the committed regulator's start-up once it is measured on this testbench. The runs are
/work/runs/ringrail/benchwip_ss and benchwip2_ss.
