*SPEF "IEEE 1481-1998"
*DESIGN "two_inv"
*DATE "Thu Jan  1 00:00:00 2026"
*VENDOR "ibdel"
*PROGRAM "hand"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET in 0.847
*CONN
*P in I
*I first:A I
*CAP
1 in 0.4235
2 first:A 0.4235
*RES
1 in first:A 8.93
*END

*D_NET middle 0.847
*CONN
*I first:Y O
*I second:A I
*CAP
1 first:Y 0.4235
2 second:A 0.4235
*RES
1 first:Y second:A 8.93
*END

*D_NET out 2.847
*CONN
*I second:Y O
*P out O
*CAP
1 second:Y 0.4235
2 out 0.4235
3 out 2
*RES
1 second:Y out 8.93
*END
