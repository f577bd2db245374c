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
