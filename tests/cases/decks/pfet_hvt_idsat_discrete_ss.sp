* pfet_01v8_hvt saturation current at ss, discrete models
* Models: section ss of sky130A's discrete device models (libs.tech/ngspice/sky130.lib.spice).
* Bias of ss_n40C_1v44 (1.44 V, -40 C), then tt's 1.8 V and 25 C, so that the
* second figure differs from tt in the process section alone.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.option seed=1
.temp -40
.param vdd=1.44

* source and bulk at vdd, gate and drain at ground
Vs vdd 0 {vdd}
Vd drain 0 0
Xp drain 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1

* take the drain current at the corner's own bias
op
let idsat = i(vd)*1e6
echo "idsat_discrete_ss_1v44_n40c_ua = $&idsat"

* repeat at 1.8 V and 25 C
alterparam vdd=1.8
reset
option temp=25
op
let idsat = i(vd)*1e6
echo "idsat_discrete_ss_1v80_25c_ua = $&idsat"
.endc
.end
