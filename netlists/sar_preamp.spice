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
