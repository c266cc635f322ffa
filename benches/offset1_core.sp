drawn first integrator alone, offset at x = 0, reference selection alternating every cycle
.include $ROOT/cells/integrator1.spice
.include $ROOT/benches/core1.inc
.include $ROOT/benches/core_clocks.inc

.param tclk={1/512k}
.param vmid={vdd/2}

* references and bias through their source impedances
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
vsum2_src sum2_s 0 0.25
rsum2 sum2_s sum2 1k
iref 0 ibias 5u
rref ibias 0 10meg

xclocks phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb core_clocks

* reference selects on phi2d's edges, vrefp in odd cycles and vrefn in even ones
vselp_src selp_s 0 pulse(0 {vdd} {tclk+10.5n} 2n 2n {tclk/2-5n} {2*tclk})
rselp selp_s selp 100
vselpb_src selpb_s 0 pulse({vdd} 0 {tclk+10.5n} 2n 2n {tclk/2-5n} {2*tclk})
rselpb selpb_s selpb 100
vseln_src seln_s 0 pulse(0 {vdd} 10.5n 2n 2n {tclk/2-5n} {2*tclk})
rseln seln_s seln 100
vselnb_src selnb_s 0 pulse({vdd} 0 10.5n 2n 2n {tclk/2-5n} {2*tclk})
rselnb selnb_s selnb 100

xbias vdd 0 ibias vbp vbpc vbn vbnc core_bias

xi1 vdd 0 vin vmid vrefp vrefn vg vcap vout1 vout1 sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc integrator1
xnext vdd 0 vout1 vcap vg sum2 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db next_stage

* wire loads of the select lines, as in copsig
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f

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
