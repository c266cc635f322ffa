clockgen testbench

.param tclk = {1/512k}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock through 100 ohm, 2 ns edges
vclk clksrc 0 pulse(0 {vdd} 100n 2n 2n {tclk/2-2n} {tclk})
rclk clksrc clk 100

* reset in the first cycle only
vrst rst 0 pwl(0 0 200n 0 202n {vdd} 700n {vdd} 702n 0)

xdut vdd vss clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe rsto rstob clockgen

cp1 phi1 0 1p
cp1b phi1b 0 1p
cp1d phi1d 0 1p
cp1db phi1db 0 1p
cp2 phi2 0 1p
cp2b phi2b 0 1p
cp2d phi2d 0 1p
cp2db phi2db 0 1p
cstb strobe 0 0.1p
crst rsto 0 2p
crstb rstob 0 2p

.options klu
.control
tran 0.1n 9.0u 0 0.25n

let half = v(vdd)[0] / 2
let tstart = 100n + 1953.125n
let tskip = tstart - 20n
let tend = tstart + 2 * 1953.125n

* clk rising: phi2 ends, phi1 starts
meas tran t2f when v(phi2)=$&half fall=1 td=$&tskip
meas tran t2df when v(phi2d)=$&half fall=1 td=$&tskip
meas tran t1r when v(phi1)=$&half rise=1 td=$&tskip
meas tran t1dr when v(phi1d)=$&half rise=1 td=$&tskip

* clk falling: phi1 ends, phi2 starts
meas tran t1f when v(phi1)=$&half fall=1 td=$&tskip
meas tran t1df when v(phi1d)=$&half fall=1 td=$&tskip
meas tran t2r when v(phi2)=$&half rise=1 td=$&t1f
meas tran t2dr when v(phi2d)=$&half rise=1 td=$&t1f

* strobe: the comparator must decide before phi1d returns the reference plates to vmid
meas tran tsr when v(strobe)=$&half rise=1 td=$&tskip

meas tran isup avg i(vsup) from=$&tstart to=$&tend

let gap_a = t1r - t2f
let gap_b = t2r - t1f
let gap_ns = 1e9 * (gap_a + gap_b - abs(gap_a - gap_b)) / 2
let del_1 = t1df - t1f
let del_2 = t2df - t2f
let delay_ns = 1e9 * (del_1 + del_2 - abs(del_1 - del_2)) / 2

* overlap is positive only when one delayed phase rises before the other falls
let over_a = t2df - t1dr
let over_b = t1df - t2dr
let over = (over_a + over_b + abs(over_a - over_b)) / 2
let overlap_ns = 1e9 * (over + abs(over)) / 2
let clock_current_ua = -1e6 * isup
let strobe_lead_ns = 1e9 * (t1dr - tsr)

print gap_ns delay_ns overlap_ns clock_current_ua strobe_lead_ns

set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(rst) v(phi1) v(rsto)
rusage all
.endc
.end
