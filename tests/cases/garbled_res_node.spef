*SPEF "IEEE 1481-1998"
*DESIGN "m4_l100"
*DATE "not recorded, written for the garbled SPEF test"
*VENDOR "idle-aggressor"
*PROGRAM "tests"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

// net m4_l100 in two segments a line; the victim's second resistor starts at
// aggressor:1, a node of the other net

*D_NET victim 12.09
*CONN
*I driver_victim:QN O *D DFFHQNx1_ASAP7_75t_R
*I receiver_victim:D I *D DHLx1_ASAP7_75t_R
*CAP
1 driver_victim:QN 1.51
2 victim:1 3.02
3 receiver_victim:D 1.51
4 driver_victim:QN driver_aggressor:QN 1.51
5 victim:1 aggressor:1 3.02
6 receiver_victim:D receiver_aggressor:D 1.51
*RES
1 driver_victim:QN victim:1 1.02
2 aggressor:1 receiver_victim:D 1.02
*END

*D_NET aggressor 12.09
*CONN
*I driver_aggressor:QN O *D DFFHQNx1_ASAP7_75t_R
*I receiver_aggressor:D I *D DHLx1_ASAP7_75t_R
*CAP
1 driver_aggressor:QN 1.51
2 aggressor:1 3.02
3 receiver_aggressor:D 1.51
4 driver_aggressor:QN driver_victim:QN 1.51
5 aggressor:1 victim:1 3.02
6 receiver_aggressor:D receiver_victim:D 1.51
*RES
1 driver_aggressor:QN aggressor:1 1.02
2 aggressor:1 receiver_aggressor:D 1.02
*END
