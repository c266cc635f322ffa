* test case: integrator1 with the left-plate switch xscs_in on phi1, so that Cs samples before its right plate opens
.subckt integrator1 vdd vss vin vmid vrefp vrefn vg vcap vout1 cf1_g sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc

xota vdd vss vg sum1 vout1 vbp vbpc vbn vbnc ota1
xmos cf1_g sum1 cin2_g cin2_ch vss mos_array1
* Cs and Cr1 share the right plate rp1
xmim rp1 csb rp1 crb vss mim_array1

* Cs left plate
xscs_in vin csb phi1 phi1b vdd vss tg_l
xscs_mid vmid csb phi2d phi2db vdd vss tg_l

* Cr1 left plate
xscr_mid vmid crb phi1d phi1db vdd vss tg_l
xscr_p vrefp crb selp selpb vdd vss tg_l
xscr_n vrefn crb seln selnb vdd vss tg_l

* right plate, opened first on each phase. Small switches, because at vg only the NMOS
* conducts and its channel charge, not cancelled by the PMOS, is a fixed offset per cycle.
xsrp_vg vg rp1 phi1 phi1b vdd vss tg_s
xsrp_sum rp1 sum1 phi2 phi2b vdd vss tg_s

* reset precharges Cf1 to vcap - vg; the switch outruns the OTA's 12 uA output branch
xsrst_out vcap cf1_g rst rstb vdd vss tg_m
xsrst_sum vg sum1 rst rstb vdd vss tg_s

.ends integrator1
