*SPEF "IEEE 1481-1998"
*DESIGN "sram_side"
*DATE ""
*VENDOR "odrin"
*PROGRAM "written for tests/cases/routed/README.md"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 u_sram/wl_drv/_123_
*2 u_sram/col\[2\]/sense_in
*3 u_sram/u_buf/_7_
*4 u_sram/col\[2\]/u_inv
*5 d[3]

*PORTS
*5 O

*D_NET *2 0.0208
*CONN
*I *1:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*P *5 O
*CAP
1 *1:Y 0.0010
2 *2:1 0.0021
3 *2:2 0.0023
4 *2:3 0.0019
5 *3:A 0.0017
6 *2:4 0.0022
7 *4:A 0.0018
8 *2:5 0.0020
9 *2:6 0.0024
10 *5 0.0034
*RES
1 *1:Y *2:1 0.021
2 *2:1 *2:2 0.048
3 *2:2 *2:3 0.052
4 *2:3 *3:A 0.030
5 *2:2 *2:4 0.061
6 *2:4 *4:A 0.027
7 *2:3 *2:5 0.044
8 *2:5 *2:6 0.057
9 *2:6 *5 0.039
*END
