ccro bench at tt with the development netlist
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include /tmp/ccro/ccro_dev.spice
* the bench without its title line: tail -n +2 benches/ccro.sp > /tmp/ccro/bench_body.sp
.include /tmp/ccro/bench_body.sp
