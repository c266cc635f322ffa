copsig power-up: 20 us supply ramp with rst high, then 48 cycles at xin = 0.6
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/copsig.spice

.param tclk={1/512k}
.param tramp=20u

* every level ramps with the supply, as a reference generator on it would
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.5
vmid_src vmid_s 0 pwl(0 0 {tramp} {vdd/2})
rmid vmid_s vmid 1k
vinp_src vin_s 0 pwl(0 0 {tramp} {vdd/2 + 0.3})
rin vin_s vin 1k
vrp_src vrp_s 0 pwl(0 0 {tramp} {vdd/2 + 0.5})
rrp vrp_s vrefp 1k
vrn_src vrn_s 0 pwl(0 0 {tramp} {vdd/2 - 0.5})
rrn vrn_s vrefn 1k
vg_src vg_s 0 pwl(0 0 {tramp} 0.25)
rg vg_s vg 1k
vcap_src vcap_s 0 pwl(0 0 {tramp} 1.125)
rcap vcap_s vcap 1k
iref 0 ibias pwl(0 0 {tramp} 5u)
rref ibias 0 10meg

vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {tramp} {vdd} {11.25*tclk} {vdd} {11.25*tclk+2n} 0)
rrst rst_s rst 100

xdut vdd 0 vin vmid vrefp vrefn vg vcap ibias clk rst bit copsig
cbit bit 0 20f

.save v(bit) v(clk) v(xdut.vout1) v(xdut.phi1)
* reltol below the default, because at the default the latches flip numerically on a long time step
* damped trapezoid, as in the modulator deck
.options method=trap reltol=3e-4 klu xmu=0.45
.control
tran 2n 116.3u 0 20n
* fifteen digits, because two accepted time points can lie within ten digits of each other
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(bit) v(clk) v(xdut.vout1) v(xdut.phi1)
rusage all
.endc
.end
