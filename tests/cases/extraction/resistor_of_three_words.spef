*SPEF "ieee 1481-1999"
*DESIGN "wires"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP

*1 M4_M3_M5_2_0
*2 M4_M3_M5_2_1

*D_NET *1 0.0045
*CONN
*CAP
1 *1:2 0.001
2 *1:3 0.0015
3 *1:3 *2:3 0.002
*RES
1 *1:2 *1:3 300
2 *1:3 60.5
*END

*D_NET *2 0.004
*CONN
*CAP
1 *2:2 0.001
2 *2:3 0.001
3 *1:3 *2:3 0.002
*RES
1 *2:2 *2:3 250
*END
