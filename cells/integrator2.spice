* second integrator: Cin2 (MOS gates of mos_array1) and Cr2 into Cf2, with OTA2's output, Cf2's output plate and sum2 brought out
.subckt integrator2 vdd vss vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2 cf2_b sum2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc

xota vdd vss vg sum2 vout2 vbp vbpc vbn vbnc ota2
* Cr2's top plate and Cin2's channels share the right plate cin2_ch
xmim cin2_ch crb sum2 cf2_b vout2 cl2_b vss mim_array2

* Cl2 loads vout2 in phi1 only. Its bottom plate is grounded with the full phi1 swing, because a
* transmission gate on vout2 reaches 76 kohm near mid-supply at ss_cold and takes Cl2 out of the loop.
* The 4 kohm poly resistor puts a zero near 18 MHz for phase lead in phi1.
xrcl cl2_b cl2_s vss sky130_fd_pr__res_high_po_0p35 L=4 mult=1 m=1
* W = 10 um stays near 250 ohm at ss_cold, small beside the resistor; its charge stays on vout2's side
xmsl cl2_s phi1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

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
xsrst_out vmid cf2_b rst rstb vdd vss tg_m
xsrst_sum vg sum2 rst rstb vdd vss tg_s

* estimated wire loads
cw_sum2 sum2 vss 60f
cw_vout2 vout2 vss 100f
cw_cin2_g cin2_g vss 80f
cw_cin2_ch cin2_ch vss 60f
cw_crb crb vss 30f
cw_cl2_b cl2_s vss 20f
.ends integrator2
