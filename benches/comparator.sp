comparator testbench

.param tclk = 40n

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias cell from the 5 uA reference
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias

* vmid and the differential input, each through 1 kohm onto 5 pF
vmid mid 0 {vdd/2}
rinn mid inn 1k
cinn inn 0 5p
vtrim trim mid 0 ac 1
vstep drive trim pwl(0 0 30n 0 31n -5m 70n -5m 71n 5m 110n 5m 111n -5m 150n -5m)
rinp drive inp 1k
cinp inp 0 5p

* strobe through 100 ohm, 2 ns edges, rising at 20 ns and every 40 ns after. The corners along
* each edge hold the time step short while the StrongARM regenerates; at a 1 ns step it read
* the offset 0.8 mV off at ff_hot.
vclk clk_s 0 pwl(0 0 {tclk/2} 0 {tclk/2+0.5n} {vdd/4} {tclk/2+1n} {vdd/2} {tclk/2+1.5n} {3*vdd/4}
+ {tclk/2+2n} {vdd} {tclk} {vdd} {tclk+0.5n} {3*vdd/4} {tclk+1n} {vdd/2} {tclk+1.5n} {vdd/4}
+ {tclk+2n} 0 {1.5*tclk} 0) r={tclk/2}
rclk clk_s clk 100

* out of reset
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 100

xdut vdd vss inp inn clk q qb vbn rstb comparator

* q's next stage as in copsig, dacdrv with the output buffer on its latch; qb drives nothing there.
* dacdrv's gates are held low, because its D pin is an inverter input whatever the latch does.
vphi1 phi1_s 0 0
rphi1 phi1_s phi1 100
vphi2d phi2d_s 0 0
rphi2d phi2d_s phi2d 100
xdac vdd vss q phi2d phi1 selp selpb seln selnb rstb dl dacdrv
xbuf dl vss vss vdd vdd bit sky130_fd_sc_hd__buf_2
cbit bit 0 20f
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f

* the sparse solver stays, because KLU breaks the .noise below
.control
* tight reltol, because at the default the latch resolves inputs of a few mV wrongly. Gear, because
* under trap at a 0.2 ns step the StrongARM on a 2 ns strobe edge gave the opposite of its last decision.
option reltol=1e-4 method=gear

* offset by successive approximation over plus and minus 16 mV, one strobe at 20 ns a step,
* each from its own operating point so that no earlier decision is remembered
set low = -0.016
set high = 0.016
repeat 7
  let trial = ($low + $high) / 2
  set trial = $&trial
  alter vtrim dc = $trial
  tran 0.05n 32n 0 0.5n
  let half = v(vdd)[0] / 2
  let decided = v(q)[length(v(q)) - 1]
  if decided > half
    set high = $trial
  else
    set low = $trial
  end
end

* a bound still at its start means the search never crossed the offset
if $high < 0.016
  if $low > -0.016
    let offset = ($low + $high) / 2
    let offset_mv = 1e3 * offset
    print offset_mv
  end
end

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
