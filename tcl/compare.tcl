# sta script for {{CELL}}, filled in by odrin from tcl/compare.tcl

# read the design
read_liberty {{LIBERTY}}
read_verilog {{VERILOG}}
link_design {{DESIGN}}

set input {{INPUT}}
set loads {{{LOADS}}}
set points {{POINTS}}
set calculators {{{CALCULATORS}}}

# report every figure behind its own marker line
for {set point 0} {$point < $points} {incr point} {
    read_sdc point$point.sdc
    foreach calculator $calculators {
        set_delay_calculator $calculator

        # Read the parasitics again for every point and calculator. OpenSTA
        # 3.1.0 keeps the reduction that dmp_ceff_elmore made for the first
        # loads it saw, and times every later load with it.
        {{SPEF}}

        for {set load 0} {$load < [llength $loads]} {incr load} {
            foreach edge {rise fall} {
                puts "{{MARKER}} point $point calculator $calculator load $load edge $edge"
                report_checks -unconstrained -from [get_ports $input] -${edge}_to [get_ports [lindex $loads $load]] \
                    -format json -fields {slew cap}
            }
        }
    }
}
