* odrin coupled playback of {{GROUP}}: victim {{VICTIM}}, {{CONTENTS}}, driven by {{CELLS}}
* The full nets run each grid point and victim input edge with the aggressors quiet, switching
* the same way, switching the opposite way at one of seven offsets, and quiet with the coupling
* grounded at twice its value. The model runs the same step in the next transient, quiet,
* same-way and at the offset where the full nets' stage delay was largest, so each transient
* holds the full nets at one step and the model at the step before.
.param slew=15p cload=1f up=1
.param ramp={slew/0.6}
.param t0=100p
.param slewm=15p cloadm=1f upm=1
.param rampm={slewm/0.6}
.param t0m=100p
{{OFFSETS}}
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 {vdd*(1-up)} {t0} {vdd*(1-up)} {t0+ramp} {vdd*up})
Vinm inm 0 pwl(0 {vdd*(1-upm)} {t0m} {vdd*(1-upm)} {t0m+rampm} {vdd*upm})
{{SOURCES}}

{{NETS}}
{{INSTANCES}}
.control
set num_threads=1
{{CONSTANTS}}
{{POINTS}}
.endc
