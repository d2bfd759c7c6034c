* pfet_01v8_hvt saturation current at tt, discrete models
* Models: section tt of sky130A's discrete device models (libs.tech/ngspice/sky130.lib.spice).
* Bias of tt_025C_1v80: 1.8 V and 25 C. The device is 1 um wide and 0.15 um long.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.option seed=1
.temp 25
.param vdd=1.8

* source and bulk at vdd, gate and drain at ground
Vs vdd 0 {vdd}
Vd drain 0 0
Xp drain 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1

* take the drain current at the operating point
op
let idsat = i(vd)*1e6
echo "idsat_discrete_tt_1v80_25c_ua = $&idsat"
.endc
.end
