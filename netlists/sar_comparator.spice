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

