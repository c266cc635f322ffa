* copsig: second-order single-bit modulator
.subckt copsig vdd vss vin vmid vrefp vrefn vg vcap ibias clk rst bit

xbias vdd vss ibias vbp vbpc vbn vbnc bias
xclk vdd vss clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe rsto rstob clockgen

* OTA1 output and Cf1 gate meet here; sum1 is joined to nothing above the core
xi1 vdd vss vin vmid vrefp vrefn vg vcap vout1 vout1 sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rsto rstob
+ vbp vbpc vbn vbnc integrator1
xi2 vdd vss vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2 vout2 sum2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rsto rstob
+ vbp vbpc vbn vbnc integrator2

* decision on phi2's falling edge, held by the SR latch inside; both latches cleared in reset
xcmp vdd vss vout2 vmid strobe d db vbn rstob comparator
xdac vdd vss d phi2d phi1 selp selpb seln selnb rstob dl dacdrv

* bitstream from the latch that selects the references, so the output is the bit fed back
xbuf dl vss vss vdd vdd bit sky130_fd_sc_hd__buf_2

* estimated wire loads of the phase and reference-select lines
cw_phi1 phi1 vss 150f
cw_phi1b phi1b vss 150f
cw_phi1d phi1d vss 150f
cw_phi1db phi1db vss 150f
cw_phi2 phi2 vss 150f
cw_phi2b phi2b vss 150f
cw_phi2d phi2d vss 150f
cw_phi2db phi2db vss 150f
cw_selp selp vss 80f
cw_selpb selpb vss 80f
cw_seln seln vss 80f
cw_selnb selnb vss 80f
cw_vout2 vout2 vss 80f
.ends copsig
