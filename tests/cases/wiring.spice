* test case in the form that Magic and tools/merge_fingers.py write, not extracted from a layout; its capacitances are chosen by hand
.subckt integrator1 vdd vss vin vmid vrefp vrefn vg vcap vout1 cf1_g sum1 cin2_g cin2_ch phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb vbp vbpc vbn vbnc
xota.xminn xota.cs sum1 xota.fb vdd sky130_fd_pr__pfet_01v8_lvt ad=113.1 pd=791.6 as=113.1 ps=791.6 w=780 l=1.5 nf=40
X19 rp1 crb sky130_fd_pr__cap_mim_m3_1 l=7.2 w=7.2
Cw0 sum1 vss 100f
Cw1 vss sum1 2e-14
Cw2 sum1 xota.fb 30f
Cw3 cf1_g sum1 0.2p
Cw4 sum1 vout1 5f
Cw5 sum1 phi2 0.4f
Cw6 phi2b sum1 0.9f
Cw7 rp1 phi1 3e-16
Cw8 rp1 phi2 7e-16
Cw9 rp1 vss 50f
Cw10 vout1 cf1_g 40f
Cw11 cf1_g vss 150f
Cw12 vout1 xota.pb 10f
Cw13 cin2_g cin2_ch 20.4f
Cw14 cf1_g cin2_g
+ 6f
Cw15 cin2_g vss 30f
.ends integrator1
.subckt copsig sum1 rp1 vss
C0 sum1 vss 1p
C1 rp1 phi1 1p
.ends copsig
