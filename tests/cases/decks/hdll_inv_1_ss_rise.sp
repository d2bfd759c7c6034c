* hdll inv_1 rising output delay at ss_n40C_1v44, with and without sa, sb and sd
* Models: section ss of sky130A's combined device models (libs.tech/combined/sky130.lib.spice).
* The point is index (4, 7) of cell_rise in sky130_fd_sc_hdll__ss_n40C_1v44.lib.gz:
* a 0.2236070 ns transition and a 0.1579380 pF load. The 20 to 80% transition with
* the derate of 0.75 gives a ramp from 0 to 100% of 0.2236070 * 0.75 / 0.6 ns.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.option seed=1
.temp -40
.param vdd=1.44

* inv_1 as odrin::kit::netlist rewrites the CDL
.SUBCKT sky130_fd_sc_hdll__inv_1 A VGND VNB VPB VPWR Y
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
.ENDS sky130_fd_sc_hdll__inv_1

* the same cell with sa, sb and sd removed
.SUBCKT inv_1_without_sa_sb_sd A VGND VNB VPB VPWR Y
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
.ENDS inv_1_without_sa_sb_sd

* Settle time as the kit-table deck sets it: twice the slowest of the four
* tables at (4, 7), which is rise_transition at 4.9946370 ns, plus 0.5 ns.
.param ramp={0.2236070n*0.75/0.6} load=0.1579380p
.param settle={2*4.9946370n+0.5n} t0=100p t1={t0+ramp+settle}
.csparam stop={t1+ramp+settle}
.csparam step={max(2p, (t1+ramp+settle)/5000)}

* input rises, then falls
Vdd vdd 0 {vdd}
Vin in 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t1} {vdd} {t1+ramp} 0)
Xkept in 0 0 vdd vdd out_kept sky130_fd_sc_hdll__inv_1
Ckept out_kept 0 {load}
Xremoved in 0 0 vdd vdd out_removed inv_1_without_sa_sb_sd
Cremoved out_removed 0 {load}

.control
set num_threads=1
tran $&step $&stop 0 $&step

* measure from the falling input to the rising output at 50% of the supply
let half = v(vdd)[0]*0.5
meas tran rise_kept trig v(in) val=$&half fall=1 targ v(out_kept) val=$&half rise=1
meas tran rise_removed trig v(in) val=$&half fall=1 targ v(out_removed) val=$&half rise=1
let kept_ns = rise_kept*1e9
let removed_ns = rise_removed*1e9
echo "inv_1_ss_rise_delay_with_sa_sb_sd_ns = $&kept_ns"
echo "inv_1_ss_rise_delay_without_sa_sb_sd_ns = $&removed_ns"
.endc
.end
