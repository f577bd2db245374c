.param
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d16v0 = 1.200e-02 ;  12V Pmos VT, was 0.0
+ sw_mm_cmim = 4.7e-0x3 ;  MIM capacitor Ca CBCM data
+ sw_mm_cvpp = 9.000e-03 ;  Vertical Plate capacitors
