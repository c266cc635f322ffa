* test case in the form that xschem writes, not generated from a schematic; its unit counts are not those of the cells
.subckt mim_array1 cs_t cs_b cr_t cr_b vss
XCS1 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCS2 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCS3 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCS4 cs_t cs_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR1 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR2 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR3 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR4 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR5 cr_t cr_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
.ends
