* test case in the form that xschem writes, not generated from a schematic; its unit counts are not those of the cells
.subckt mim_array2 cr2_t cr2_b cf2_t cf2_b vss
XCR1 cr2_t cr2_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCR2 cr2_t cr2_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCF1 cf2_t cf2_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCF2 cf2_t cf2_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCF3 cf2_t cf2_b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
.ends
