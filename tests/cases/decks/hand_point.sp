* hand-written playback point: hd buf_4 into a three-section ladder, 60 ps slew, 7 fF at ld0
* Models, cells, temperature and vdd come from the header that the test puts ahead of this line.
Vdd vdd 0 {vdd}
* 60 ps from 20 to 80% is a 100 ps ramp from 0 to 100%
Vin in 0 pwl(0 0 100p 0 200p {vdd} 4n {vdd} 4.1n 0)
Xdrv in 0 0 vdd vdd drv sky130_fd_sc_hd__buf_4
R1 drv a 100
C1 a 0 10f
R2 a b 100
C2 b 0 10f
R3 b ld0 100
C3 ld0 0 10f
Cload ld0 0 7f
.control
tran 0.5p 8n 0 0.5p
let half = v(vdd)[0]*0.5
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran hand_stage_rise trig v(in) val=$&half rise=1 targ v(ld0) val=$&half rise=1
meas tran hand_wire_rise trig v(drv) val=$&half rise=1 targ v(ld0) val=$&half rise=1
meas tran hand_slew_rise trig v(ld0) val=$&low rise=1 targ v(ld0) val=$&high rise=1
meas tran hand_stage_fall trig v(in) val=$&half fall=1 targ v(ld0) val=$&half fall=1
meas tran hand_slew_fall trig v(ld0) val=$&high fall=1 targ v(ld0) val=$&low fall=1
echo "hand_stage_rise = $&hand_stage_rise"
echo "hand_wire_rise = $&hand_wire_rise"
echo "hand_slew_rise = $&hand_slew_rise"
echo "hand_stage_fall = $&hand_stage_fall"
echo "hand_slew_fall = $&hand_slew_fall"
.endc
