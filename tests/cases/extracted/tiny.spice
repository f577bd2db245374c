* tiny split array written for the extraction reader tests: one unit per bit
.subckt tiny X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VSS
X0 X D11 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 X D10 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X2 X D9 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X3 X D8 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X4 X D7 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X5 X D6 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X6 Y D5 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 Y D4 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 Y D3 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X9 Y D2 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X10 Y D1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X11 Y D0 sky130_fd_pr__cap_mim_m3_1 l=4.85
+ w=4.85
X12 Y X sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=4.85
Cw0 D6 X 2e-15
Cw1 X D6 0.5f
Cw2 Y VSS 3.0f
Cw3 X VSS 7e-15
Cw4 X Y 0.25f
.ends
