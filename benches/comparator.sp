comparator testbench

.param tclk = 40n
.param span = 25m
.param nramp = 125
.param tramp = {nramp*tclk}
.param tstart = 200n

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias unit, 5 uA into one diode-connected device
ibias vdd vbn 5u
rbias vdd vbn 10meg
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid and the differential input, each through 1 kohm onto 5 pF
vmid mid 0 {vdd/2}
rinn mid inn 1k
cinn inn 0 5p
vtrim trim mid 0 ac 1
vramp drive trim pwl(0 -5m 70n -5m 71n 5m 110n 5m 111n -5m 150n -5m {tstart} {-span} {tstart+tramp} {span} {tstart+2*tramp} {-span})
rinp drive inp 1k
cinp inp 0 5p

* strobe, rising at 20 ns and every 40 ns after
vclk clk 0 pulse(0 {vdd} {tclk/2} 0.3n 0.3n {tclk/2-0.3n} {tclk})

* out of reset
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 100

xdut vdd vss inp inn clk q qb vbn rstb comparator
cq q 0 5f
cqb qb 0 5f

* the sparse solver stays, because KLU breaks the .noise below
.control
* tight reltol, because at the default the latch resolves inputs of a few mV wrongly
option reltol=1e-4
tran 0.1n 10.2u 0 1n
let half = v(vdd)[0] / 2

* flip points going up and coming down
meas tran tup when v(q)=$&half rise=1 td=200n
meas tran tdown when v(q)=$&half fall=1 td=5.2u
let vin = v(drive) - v(mid)
meas tran vup find vin at=tup
meas tran vdown find vin at=tdown
let offset = (vup + vdown) / 2
let offset_mv = 1e3 * offset
print offset_mv

* decision time for 5 mV either side of the threshold
alter vtrim dc = $&offset
tran 0.02n 180n 0 0.2n
let half = v(vdd)[0] / 2
meas tran tclk1 when v(clk)=$&half rise=3
meas tran tq when v(q)=$&half rise=1 td=$&tclk1
meas tran tclk2 when v(clk)=$&half rise=4
meas tran tqb when v(qb)=$&half rise=1 td=$&tclk2
let dq = tq - tclk1
let dqb = tqb - tclk2
let decide_ns = 1e9 * (dq + dqb + abs(dq - dqb)) / 2
print decide_ns

* preamplifier load noise: output noise with and without the loads' thermal noise
op
noise v(xdut.outp, xdut.outm) vtrim dec 10 1k 100meg 1
let with_loads = onoise_total
set with_loads = $&with_loads
alter @r.xdut.xr1.x0.rbody[noisy] = 0
alter @r.xdut.xr2.x0.rbody[noisy] = 0
noise v(xdut.outp, xdut.outm) vtrim dec 10 1k 100meg 1
let load_noise_mv = 1e3 * sqrt($with_loads^2 - onoise_total^2)
print load_noise_mv
rusage all
.endc
.end
