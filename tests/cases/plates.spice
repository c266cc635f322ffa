* test case in the form that Magic and tools/merge_fingers.py write, not extracted from a layout; its units and capacitances are chosen by hand
.subckt integrator1 vdd vss vin vmid vrefp vrefn vg vcap vout1 cf1_g sum1 cin2_g cin2_ch phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb vbp vbpc vbn vbnc
xscs_in.xmp csb phi1db vin vdd sky130_fd_pr__pfet_01v8 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=0.15 nf=1
X1 rp1 csb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X2 rp1 csb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X3 csb rp1 sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X4 rp1 csb sky130_fd_pr__cap_mim_m3_1 l=7.2
+ w=7.2
X5 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X6 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X7 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X8 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X9 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X10 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
X12 rp1 vss sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
Cw0 csb rp1 4e-14
Cw1 rp1 crb 30f
Cw2 crb rp1 2e-14
Cw3 crb csb 22f
Cw4 csb vss 37f
Cw5 rp1 vss 45f
.ends integrator1
.subckt copsig rp1 csb crb vss
X1 rp1 csb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
C0 rp1 csb 1p
.ends copsig
