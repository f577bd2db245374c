.subckt sar_core VDD VSS VREFP VREFN VCM VIN IBIAS RST SAMP AZ1 AZ2 CONV LATCH B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 COMP
*.PININFO VDD:B VSS:B VREFP:B VREFN:B VCM:B VIN:B IBIAS:B RST:B SAMP:B AZ1:B AZ2:B CONV:B LATCH:B B11:B B10:B B9:B B8:B B7:B B6:B
*+ B5:B B4:B B3:B B2:B B1:B B0:B COMP:B
XDAC X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VSS sar_dac
XSW X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 XC VIN VCM VREFP VREFN SAMP RST CONV B11 B10 B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 VDD VSS
+ sar_switches
XCOMP XC VCM IBIAS AZ1 AZ2 CONV LATCH COMP VDD VSS sar_comparator
.ends

* expanding   symbol:  sar_dac.sym # of pins=15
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


* expanding   symbol:  sar_switches.sym # of pins=36
.subckt sar_switches X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 XC VIN VCM VREFP VREFN SAMP RST CONV B11 B10 B9 B8 B7 B6 B5 B4 B3
+ B2 B1 B0 VDD VSS
*.PININFO X:B Y:B D11:B D10:B D9:B D8:B D7:B D6:B D5:B D4:B D3:B D2:B D1:B D0:B XC:B VIN:B VCM:B VREFP:B VREFN:B SAMP:B RST:B
*+ CONV:B B11:B B10:B B9:B B8:B B7:B B6:B B5:B B4:B B3:B B2:B B1:B B0:B VDD:B VSS:B
XMP11 D11 B11 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN11 D11 B11 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP10 D10 B10 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN10 D10 B10 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP9 D9 B9 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN9 D9 B9 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP8 D8 B8 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN8 D8 B8 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP7 D7 B7 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN7 D7 B7 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP6 D6 B6 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN6 D6 B6 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP5 D5 B5 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN5 D5 B5 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP4 D4 B4 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN4 D4 B4 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP3 D3 B3 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN3 D3 B3 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP2 D2 B2 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN2 D2 B2 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP1 D1 B1 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN1 D1 B1 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP0 D0 B0 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMN0 D0 B0 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPSAMPB SAMPB SAMP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNSAMPB SAMPB SAMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPRSTB RSTB RST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNRSTB RSTB RST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPCONVB CONVB CONV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNCONVB CONVB CONV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMNS X SAMP VIN VSS sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=0.42 nf=1 m=1
XMPS X SAMPB VIN VDD sky130_fd_pr__pfet_g5v0d10v5 L=2 W=0.42 nf=1 m=1
XMNPX X RST VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 m=1
XMPPX X RSTB VCM VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 m=1
XMNPY Y RST VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 m=1
XMNISO X CONV XC VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPISO X CONVB XC VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
.ends


* expanding   symbol:  sar_comparator.sym # of pins=10
.subckt sar_comparator XC VCM IBIAS AZ1 AZ2 CONV LATCH COMP VDD VSS
*.PININFO XC:B VCM:B IBIAS:B AZ1:B AZ2:B CONV:B LATCH:B COMP:B VDD:B VSS:B
XMAZ1P I2P AZ1 VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMAZ1N I2N AZ1 VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMAZ2P LP AZ2 VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMAZ2N LN AZ2 VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMXCN XC CONVB VCM VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMXCP XC CONV VCM VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMREFA IBIAS IBIAS STACK VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.65 nf=1 m=1
XMREFB STACK IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.65 nf=1 m=1
XMOFF IBIAS OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMNOR1 N1 AZ1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNOR2 N2 AZ2 N1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNOR3 OFF CONV N2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMNOR4 OFF AZ1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMNOR5 OFF AZ2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMNOR6 OFF CONV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMCONVP CONVB CONV VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMCONVN CONVB CONV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XCAZ1P I2P O1P sky130_fd_pr__cap_mim_m3_1 W=5.395 L=5.395 m=1
XCAZ1N I2N O1N sky130_fd_pr__cap_mim_m3_1 W=5.395 L=5.395 m=1
XCAZ2P LP O2P sky130_fd_pr__cap_mim_m3_1 W=5.395 L=5.395 m=1
XCAZ2N LN O2N sky130_fd_pr__cap_mim_m3_1 W=5.395 L=5.395 m=1
XFIRST XC VCM O1P O1N IBIAS VDD VSS sar_preamp
XSECOND I2P I2N O2P O2N IBIAS VDD VSS sar_preamp
XLATCH LP LN LATCH COMP VDD VSS sar_latch
.ends


* expanding   symbol:  sar_preamp.sym # of pins=7
.subckt sar_preamp INP INN OUTP OUTN BIAS VDD VSS
*.PININFO INP:B INN:B OUTP:B OUTN:B BIAS:B VDD:B VSS:B
XMDL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XM1A OUTN INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XM2A OUTP INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XM2B OUTP INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XM1B OUTN INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XMDR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.58 nf=1 m=1
XM3A OUTN OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM3B OUTN OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM3C OUTN OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM6A OUTN OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM6B OUTN OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM7A OUTP OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM7B OUTP OUTN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM4A OUTP OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM4B OUTP OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM4C OUTP OUTP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42 nf=1 m=1
XM5A TAIL BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.65 nf=1 m=1
XM5B TAIL BIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.65 nf=1 m=1
.ends


* expanding   symbol:  sar_latch.sym # of pins=6
.subckt sar_latch INP INN LATCH COMP VDD VSS
*.PININFO INP:B INN:B LATCH:B COMP:B VDD:B VSS:B
XMDL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XM1A P INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XM2A Q INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XM2B Q INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XM1B P INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XMDR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2.98 nf=1 m=1
XMTA TAIL LATCHD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 m=1
XMTB TAIL LATCHD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=0.42 nf=1 m=1
XM3 X LATCHD P VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM4 Y LATCHD Q VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM10 P LATCHD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM11 Q LATCHD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM5 X LATCHD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM6 Y LATCHD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM7 DP X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XM8 DN Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
XMCL VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM14A DP DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM15A DN DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM15B DN DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM14B DP DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMCR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XM12 DP DN TOP VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.84 nf=1 m=1
XM13 DN DP TOP VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.84 nf=1 m=1
XM9 TOP LATCHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=0.42 nf=1 m=1
XMBN LATCHB LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMBP LATCHB LATCH VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMDN LATCHD LATCHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMDP LATCHD LATCHB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMON COMP DN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMOP COMP DN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
XMQN COMPB DP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMQP COMPB DP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.84 nf=1 m=1
.ends

