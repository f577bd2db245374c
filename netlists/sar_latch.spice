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
