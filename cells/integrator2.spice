* second integrator: Cin2 (MOS gates of mos_array1) and Cr2 into Cf2
.subckt integrator2 vdd vss vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc

xota vdd vss vg sum2 vout2 vbp vbpc vbn vbnc ota2
* Cr2's top plate and Cin2's channels share the right plate cin2_ch
xmim cin2_ch crb sum2 vout2 cl2 vss mim_array2

* Cl2 loads vout2 in phi1 only, when Cf2 alone closes the loop and OTA2 runs fastest
xsl vout2 cl2 phi1 phi1b vdd vss tg_m

* Cin2 gate: vout1 on phi1d, vcap on phi2d, so its C(V) cancels against Cf1's
xsg_in vout1 cin2_g phi1d phi1db vdd vss tg_l
xsg_cap vcap cin2_g phi2d phi2db vdd vss tg_l

* Cr2 left plate
xscr_mid vmid crb phi1d phi1db vdd vss tg_m
xscr_p vrefp crb selp selpb vdd vss tg_m
xscr_n vrefn crb seln selnb vdd vss tg_m

* right plate
xsrp_vg vg cin2_ch phi1 phi1b vdd vss tg_m
xsrp_sum cin2_ch sum2 phi2 phi2b vdd vss tg_m

* reset precharges Cf2 to vmid - vg
xsrst_out vmid vout2 rst rstb vdd vss tg_m
xsrst_sum vg sum2 rst rstb vdd vss tg_s

* estimated wire loads
cw_sum2 sum2 vss 60f
cw_vout2 vout2 vss 100f
cw_cin2_g cin2_g vss 80f
cw_cin2_ch cin2_ch vss 60f
cw_crb crb vss 30f
.ends integrator2
