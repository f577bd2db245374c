.subckt sar_dac X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VSS
*.PININFO X:B Y:B D11:B D10:B D9:B D8:B D7:B D6:B D5:B D4:B D3:B D2:B D1:B D0:B VSS:B
XC11_0 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_1 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_2 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_3 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_4 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_5 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_6 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_7 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_8 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_9 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_10 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_11 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_12 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_13 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_14 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_15 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_16 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_17 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_18 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_19 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_20 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_21 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_22 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_23 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_24 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_25 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_26 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_27 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_28 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_29 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_30 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC11_31 X D11 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_0 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_1 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_2 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_3 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_4 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_5 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_6 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_7 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_8 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_9 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_10 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_11 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_12 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_13 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_14 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC10_15 X D10 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_0 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_1 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_2 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_3 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_4 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_5 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_6 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC9_7 X D9 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC8_0 X D8 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC8_1 X D8 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC8_2 X D8 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC8_3 X D8 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC7_0 X D7 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC7_1 X D7 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC6_0 X D6 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_0 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_1 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_2 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_3 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_4 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_5 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_6 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_7 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_8 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_9 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_10 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_11 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_12 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_13 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_14 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_15 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_16 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_17 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_18 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_19 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_20 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_21 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_22 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_23 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_24 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_25 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_26 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_27 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_28 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_29 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_30 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC5_31 Y D5 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_0 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_1 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_2 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_3 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_4 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_5 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_6 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_7 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_8 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_9 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_10 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_11 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_12 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_13 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_14 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC4_15 Y D4 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_0 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_1 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_2 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_3 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_4 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_5 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_6 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC3_7 Y D3 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC2_0 Y D2 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC2_1 Y D2 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC2_2 Y D2 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC2_3 Y D2 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC1_0 Y D1 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC1_1 Y D1 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XC0_0 Y D0 sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1
XCB Y X sky130_fd_pr__cap_mim_m3_1 W=4.21 L=4.185 m=1
.ends
