* odrin coupled playback of {{GROUP}}: victim {{VICTIM}}, {{CONTENTS}}, driven by {{CELLS}}
* One transient for each grid point and victim input edge. In each copy the aggressors
* are quiet, switch the same way, or switch the opposite way at one of seven offsets.
.param slew=15p cload=1f up=1
.param ramp={slew/0.6}
.param t0=100p settle={{SETTLE}}
{{OFFSETS}}
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 {vdd*(1-up)} {t0} {vdd*(1-up)} {t0+ramp} {vdd*up})
{{SOURCES}}

{{NETS}}
{{INSTANCES}}
.control
set num_threads=1
{{CONSTANTS}}
{{POINTS}}
.endc
