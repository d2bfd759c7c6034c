* hand-written path point: hd buf_4, a tree with two loads, the hd inv_1 at ld0, a three-section ladder, 60 ps slew, 7 fF
* Models, cells, temperature and vdd come from the header that the test puts ahead of this line.
Vdd vdd 0 {vdd}
* 60 ps from 20 to 80% is a 100 ps ramp from 0 to 100%
Vin in 0 pwl(0 0 100p 0 200p {vdd} 5n {vdd} 5.1n 0)
Xdrv in 0 0 vdd vdd drv sky130_fd_sc_hd__buf_4
* net A: 150 ohm to the branch point, then 120 ohm to ld0 and 90 ohm to ld1
R1 drv mid 150
C1 mid 0 8f
R2 mid a0 120
C2 a0 0 6f
R3 mid a1 90
C3 a1 0 5f
Cload_a1 a1 0 7f
* the receiver at ld0 of net A drives net B
Xrcv a0 0 0 vdd vdd b sky130_fd_sc_hd__inv_1
* net B: three sections of 100 ohm and 10 fF
R4 b s1 100
C4 s1 0 10f
R5 s1 s2 100
C5 s2 0 10f
R6 s2 b0 100
C6 b0 0 10f
Cload_b0 b0 0 7f
.control
tran 0.5p 10n 0 0.5p
let half = v(vdd)[0]*0.5
* buf_4 follows its input and inv_1 inverts, so a rising input gives a falling b0
meas tran hand_path_fall trig v(in) val=$&half rise=1 targ v(b0) val=$&half fall=1
meas tran hand_path_rise trig v(in) val=$&half fall=1 targ v(b0) val=$&half rise=1
echo "hand_path_fall = $&hand_path_fall"
echo "hand_path_rise = $&hand_path_rise"
.endc
