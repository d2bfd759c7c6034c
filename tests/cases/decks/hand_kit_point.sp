* hand-written kit-table point: hd inv_1 at index (3, 5) of its tables at tt
* index_1 position 3 is 0.0531329 ns, a 20 to 80% time of 53.1329 ps with hd's derate of 1.0,
* so the ramp from 0 to 100% is 53.1329 / 0.6 = 88.5548 ps. index_2 position 5 is 0.0254232 pF.
* Models, cells, temperature and vdd come from the header that the test puts ahead of this line.
Vdd vdd 0 {vdd}
Vin a 0 pwl(0 0 100p 0 188.5548p {vdd} 5n {vdd} 5.0885548n 0)
Xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
Cload y 0 25.4232f
.control
tran 0.5p 10n 0 0.5p
let half = v(vdd)[0]*0.5
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran hand_fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran hand_fall_transition trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1
meas tran hand_rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
echo "hand_fall_delay = $&hand_fall_delay"
echo "hand_fall_transition = $&hand_fall_transition"
echo "hand_rise_delay = $&hand_rise_delay"
.endc
