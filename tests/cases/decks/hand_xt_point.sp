* crosstalk point written for tests/xt_hand.rs: bus2, victim bus2_0 and aggressor bus2_1, hd inv_1 on both, 60 ps slew, 7 fF
* Models, cells, temperature and vdd come from the header that the test puts ahead of this line.
* The test writes the full nets of bus2 into bus2_full.spice (odrin::model::subckt::full_net,
* pins bus2_0_drv bus2_0_ld0 bus2_1_drv bus2_1_ld0) and puts the offset in place of OFFSET.
.include bus2_full.spice
.param offset={{OFFSET}}
Vdd vdd 0 {vdd}

* 60 ps from 20 to 80% is a 100 ps ramp from 0 to 100%
Vin in 0 pwl(0 0 1n 0 1.1n {vdd})
* the opposite-way aggressor input falls over the same ramp, moved by the offset
Vopp opp 0 pwl(0 {vdd} {1n+offset} {vdd} {1.1n+offset} 0)

* aggressor quiet, its input low
Xvq in 0 0 vdd vdd vq sky130_fd_sc_hd__inv_1
Xaq 0 0 0 vdd vdd aq sky130_fd_sc_hd__inv_1
Xnq vq vq0 aq aq0 bus2_full
Cvq vq0 0 7f
Caq aq0 0 7f

* aggressor switching the same way
Xvs in 0 0 vdd vdd vs sky130_fd_sc_hd__inv_1
Xas in 0 0 vdd vdd as sky130_fd_sc_hd__inv_1
Xns vs vs0 as as0 bus2_full
Cvs vs0 0 7f
Cas as0 0 7f

* aggressor switching the opposite way
Xvo in 0 0 vdd vdd vo sky130_fd_sc_hd__inv_1
Xao opp 0 0 vdd vdd ao sky130_fd_sc_hd__inv_1
Xno vo vo0 ao ao0 bus2_full
Cvo vo0 0 7f
Cao ao0 0 7f

.control
tran 0.5p 8n 0 0.5p
let half = v(vdd)[0]*0.5
* the rising input makes the victim's load pin fall, and a neighbour can push it back across
meas tran hand_xt_quiet trig v(in) val=$&half rise=1 targ v(vq0) val=$&half fall=last
meas tran hand_xt_same trig v(in) val=$&half rise=1 targ v(vs0) val=$&half fall=last
meas tran hand_xt_opposite trig v(in) val=$&half rise=1 targ v(vo0) val=$&half fall=last
echo "hand_xt_quiet = $&hand_xt_quiet"
echo "hand_xt_same = $&hand_xt_same"
echo "hand_xt_opposite = $&hand_xt_opposite"
.endc
