* olt_pdly4_1 as oltap draw writes it, with an inverter (MNE, MPE) added between tap T2 and its pass gate
* X1_1, so that code 1 passes an odd number of inverting stages

.SUBCKT olt_pdly4_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
MNU1_1 U1N1 A VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_2 U1N2 A U1N1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_3 U1N3 A U1N2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_4 U1N4 A U1N3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_5 U1N5 A U1N4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_6 U1N6 A U1N5 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_7 U1N7 A U1N6 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU1_8 U1 A U1N7 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPU1_1 U1P1 A VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU1_2 U1P2 A U1P1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU1_3 U1P3 A U1P2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU1_4 U1P4 A U1P3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU1_5 U1 A U1P4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNV1 T1 U1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPV1 T1 U1 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNU2_1 U2N1 T1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_2 U2N2 T1 U2N1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_3 U2N3 T1 U2N2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_4 U2N4 T1 U2N3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_5 U2N5 T1 U2N4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_6 U2N6 T1 U2N5 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_7 U2N7 T1 U2N6 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU2_8 U2 T1 U2N7 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPU2_1 U2P1 T1 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU2_2 U2P2 T1 U2P1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU2_3 U2P3 T1 U2P2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU2_4 U2P4 T1 U2P3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU2_5 U2 T1 U2P4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNV2 T2 U2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPV2 T2 U2 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNU3_1 U3N1 T2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_2 U3N2 T2 U3N1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_3 U3N3 T2 U3N2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_4 U3N4 T2 U3N3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_5 U3N5 T2 U3N4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_6 U3N6 T2 U3N5 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_7 U3N7 T2 U3N6 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU3_8 U3 T2 U3N7 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPU3_1 U3P1 T2 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU3_2 U3P2 T2 U3P1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU3_3 U3P3 T2 U3P2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU3_4 U3P4 T2 U3P3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU3_5 U3 T2 U3P4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNV3 T3 U3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPV3 T3 U3 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNU4_1 U4N1 T3 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_2 U4N2 T3 U4N1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_3 U4N3 T3 U4N2 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_4 U4N4 T3 U4N3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_5 U4N5 T3 U4N4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_6 U4N6 T3 U4N5 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_7 U4N7 T3 U4N6 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MNU4_8 U4 T3 U4N7 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPU4_1 U4P1 T3 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU4_2 U4P2 T3 U4P1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU4_3 U4P3 T3 U4P2 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU4_4 U4P4 T3 U4P3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MPU4_5 U4 T3 U4P4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNV4 T4 U4 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPV4 T4 U4 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNS0N S0N S0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPS0N S0N S0 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNS0P S0P S0N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPS0P S0P S0N VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNS1N S1N S1 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPS1N S1N S1 VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNS1P S1P S1N VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPS1P S1P S1N VDD VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNX1_0 M1_0 S0N T1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX1_0 M1_0 S0P T1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNE T2B T2 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPE T2B T2 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNX1_1 M1_0 S0P T2B VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX1_1 M1_0 S0N T2B VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNX1_2 M1_1 S0N T3 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX1_2 M1_1 S0P T3 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNX1_3 M1_1 S0P T4 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX1_3 M1_1 S0N T4 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNX2_0 M2_0 S1N M1_0 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX2_0 M2_0 S1P M1_0 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNX2_1 M2_0 S1P M1_1 VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPX2_1 M2_0 S1N M1_1 VDD sg13_lv_pmos w=300.00n l=130.00n ng=1
MNB XB M2_0 VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1
MPB XB M2_0 VDD VDD sg13_lv_pmos w=500.00n l=130.00n ng=1
MNO X XB VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MPO X XB VDD VDD sg13_lv_pmos w=1120.00n l=130.00n ng=1
.ENDS
