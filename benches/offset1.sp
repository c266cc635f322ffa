first integrator offset at x = 0, reference selection alternating every cycle
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param tclk={1/512k}
.param vmid={vdd/2}

* references, bias, clock and reset through their source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 0.5
vmid_src vmid_s 0 {vmid}
rmid vmid_s vmid 1k
vrp_src vrp_s 0 {vmid + 0.5}
rrp vrp_s vrefp 1k
vrn_src vrn_s 0 {vmid - 0.5}
rrn vrn_s vrefn 1k
vg_src vg_s 0 0.25
rg vg_s vg 1k
vcap_src vcap_s 0 1.125
rcap vcap_s vcap 1k
vin_src vin_s 0 {vmid}
rin vin_s vin 1k
iref 0 ibias 5u
rref ibias 0 10meg

* clock rises at tclk/2 + k tclk; rst falls in the low half before cycle 1
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 {vdd} {2.25*tclk} {vdd} {2.25*tclk+2n} 0)
rrst rst_s rst 100

* decision input toggles in each low half, so the dacdrv latch takes +1 and -1 in turn
vd d_s 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk-2n} {2*tclk})
rd d_s d 100

xbias vdd 0 ibias vbp vbpc vbn vbnc bias
xclk vdd 0 clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe rsto rstob clockgen
xdac vdd 0 d phi2d phi1 selp selpb seln selnb rstob dl dacdrv

xi1 vdd 0 vin vmid vrefp vrefn vg vcap vout1 vout1 sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rsto rstob
+ vbp vbpc vbn vbnc integrator1
xi2 vdd 0 vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2 vout2 sum2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rsto rstob
+ vbp vbpc vbn vbnc integrator2

* wire loads of the phase and select lines, as in copsig
cw_phi1 phi1 0 150f
cw_phi1b phi1b 0 150f
cw_phi1d phi1d 0 150f
cw_phi1db phi1db 0 150f
cw_phi2 phi2 0 150f
cw_phi2b phi2b 0 150f
cw_phi2d phi2d 0 150f
cw_phi2db phi2db 0 150f
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f
cw_vout2 vout2 0 80f
cw_strobe strobe 0 20f

.save v(vout1) v(phi2) v(selp) v(seln)
* tight reltol, because the drift read from vout1 is near 0.1 mV a cycle
.options method=gear reltol=1e-4 klu
.control
tran 2n 36.2u 0 50n
* fifteen digits, because two accepted time points can lie within ten digits of each other
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata offset1.txt v(vout1) v(phi2) v(selp) v(seln)
rusage all
.endc
.end
