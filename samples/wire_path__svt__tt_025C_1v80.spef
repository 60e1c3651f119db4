*SPEF "IEEE 1481-1998"
*DESIGN "wire_path"
*DATE "0"
*VENDOR "ibdel"
*PROGRAM "ibdel paths"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
out O

*D_NET in 0.00084743
*CONN
*P in I
*I u1:A I *D ibdel_svt__buf_1
*CAP
1 in 0.000423715
2 u1:A 0.000423715
*RES
1 in u1:A 8.92857
*END

*D_NET n1 0.015578
*CONN
*I u1:X O *D ibdel_svt__buf_1
*I u2:A I *D ibdel_svt__buf_1
*CAP
1 u1:X 0.000778899
2 n1:1 0.0015578
3 n1:2 0.0015578
4 n1:3 0.0015578
5 n1:4 0.0015578
6 n1:5 0.0015578
7 n1:6 0.0015578
8 n1:7 0.0015578
9 n1:8 0.0015578
10 n1:9 0.0015578
11 u2:A 0.000778899
*RES
1 u1:X n1:1 17.8571
2 n1:1 n1:2 17.8571
3 n1:2 n1:3 17.8571
4 n1:3 n1:4 17.8571
5 n1:4 n1:5 17.8571
6 n1:5 n1:6 17.8571
7 n1:6 n1:7 17.8571
8 n1:7 n1:8 17.8571
9 n1:8 n1:9 17.8571
10 n1:9 u2:A 17.8571
*END

*D_NET out 0.00298995
*CONN
*I u2:X O *D ibdel_svt__buf_1
*P out O
*CAP
1 u2:X 0.000423715
2 out 0.00256623
*RES
1 u2:X out 8.92857
*END
