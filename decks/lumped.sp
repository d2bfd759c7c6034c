* odrin kit tables: {{CELLS}} into lumped loads at the index points of their own tables
* Each cell has its own input ramp and load. The input rises and then falls in each run.
.param t0=100p t1=1n
{{PARAMS}}
Vdd vdd 0 {vdd}
{{INSTANCES}}
.control
set num_threads=1
{{POINTS}}
.endc
