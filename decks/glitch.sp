* odrin glitch of {{GROUP}}: victim {{VICTIM}} held, {{CONTENTS}}, driven by {{CELLS}}
* The victim's input is held low in one copy and high in the other. The aggressors' input
* rises and then falls in each run, so both glitches are seen at every victim load pin.
.param slew=15p cload=1f
.param ramp={slew/0.6}
.param t0=100p settle={{SETTLE}}
.param t1={t0+ramp+settle}
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t1} {vdd} {t1+ramp} 0)

{{NETS}}
{{INSTANCES}}
.control
set num_threads=1
{{CONSTANTS}}
{{POINTS}}
.endc
