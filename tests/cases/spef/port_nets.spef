*SPEF "ieee 1481-1999"
*DESIGN "gcd"
*DATE ""
*VENDOR "odrin"
*PROGRAM "odrin tests"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*120 clk
*175 resp_msg[6]
*212 ctrl.state\[1\]
*895 _0895_
*900 _0900_
*901 _0901_
*902 _0902_
*979 _0979_

*PORTS
clk I
resp_msg[6] O

// input port: the port drives, the clock buffer input loads
*D_NET *120 0.0041
*CONN
*P clk I *C 0.0 10.5
*I *979:A I *C 20.1 10.5 *L 0.00176 *D sky130_fd_sc_hd__clkbuf_4
*N *120:2 *C 10.0 10.5
*CAP
1 clk 0.0008
2 *120:2 0.0015
3 *979:A 0.0012
4 *120:2 *212:3 0.0006
*RES
1 clk *120:2 12.5
2 *120:2 *979:A 7.25
*END

// output port: the buffer output drives, the port loads
*D_NET *175 0.0032
*CONN
*I *895:X O *C 40.2 3.1 *D sky130_fd_sc_hd__buf_2
*P resp_msg[6] O *C 60.0 3.1
*CAP
1 *895:X 0.0009
2 *175:1 0.0014
3 resp_msg[6] 0.0009
*RES
1 *895:X *175:1 20.0
2 *175:1 resp_msg[6] 31.5
*END

// internal net: one driver, two loads listed after it
*D_NET *212 0.0051
*CONN
*I *901:A I *L 0.0017
*I *900:X O
*I *902:B I *L 0.0024
*CAP
1 *212:3 *120:2 0.0006
2 *900:X 0.0005
3 *212:3 0.0020
4 *901:A 0.0010
5 *902:B 0.0010
*RES
1 *900:X *212:3 45.0
2 *212:3 *901:A 15.0
3 *212:3 *902:B 22.5
*END
