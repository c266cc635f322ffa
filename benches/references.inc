* references, bias, clock and reset through their source impedances
.param tclk={1/512k}
.param vmid={vdd/2}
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
iref 0 ibias 5u
rref ibias 0 10meg
rin vin_s vin 1k

* clock rises at tclk/2 + k tclk; rst falls in the low half before cycle 1
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 {vdd} {5.25*tclk} {vdd} {5.25*tclk+2n} 0)
rrst rst_s rst 100

xdut vdd 0 vin vmid vrefp vrefn vg vcap ibias clk rst bit copsig
cbit bit 0 20f
