clockgen testbench

.param tclk = {1/512k}

vsup vdd 0 {vdd}
vgnd vss 0 0

* clock and reset through 100 ohm, 2 ns edges; reset in the first cycle only
vclk clksrc 0 pulse(0 {vdd} 100n 2n 2n {tclk/2-2n} {tclk})
rclk clksrc clk 100
vrst rstsrc 0 pwl(0 0 200n 0 202n {vdd} 700n {vdd} 702n 0)
rrst rstsrc rst 100

xdut vdd vss clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db strobe rsto rstob clockgen

* the loads run from their own supply, so that i(vsup) is the clock generator's alone
vload vddl 0 {vdd}

* levels that the switches pass, each through 1 kohm
vmid_src vmid_s 0 {vdd/2}
rmid vmid_s vmid 1k
vg_src vg_s 0 0.25
rg vg_s vg 1k
vcap_src vcap_s 0 1.125
rcap vcap_s vcap 1k

* first integrator's phase and reset switches
xscs_in1 vmid vmid phi1d phi1db vddl vss tg_l
xscs_mid1 vmid vmid phi2d phi2db vddl vss tg_l
xscr_mid1 vmid vmid phi1d phi1db vddl vss tg_l
xsrp_vg1 vg vg phi1 phi1b vddl vss tg_s
xsrp_sum1 vg vg phi2 phi2b vddl vss tg_s
xsrst_out1 vcap vcap rsto rstob vddl vss tg_m
xsrst_sum1 vg vg rsto rstob vddl vss tg_s

* second integrator's, with Cl2's NMOS on phi1 and its drain held at vss
xsg_in2 vcap vcap phi1d phi1db vddl vss tg_l
xsg_cap2 vcap vcap phi2d phi2db vddl vss tg_l
xscr_mid2 vmid vmid phi1d phi1db vddl vss tg_m
xsrp_vg2 vg vg phi1 phi1b vddl vss tg_m
xsrp_sum2 vg vg phi2 phi2b vddl vss tg_m
xsrst_out2 vmid vmid rsto rstob vddl vss tg_m
xsrst_sum2 vg vg rsto rstob vddl vss tg_s
xmsl cl2_s phi1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
rcl2 cl2_s 0 1k

* comparator on the strobe and dacdrv on phi1 and phi2d, both cleared by rstob, wired as in copsig
iref 0 ibias 5u
rref ibias 0 10meg
xbias vddl vss ibias vbp vbpc vbn vbnc bias
vout2_src vout2_s 0 {vdd/2 + 0.02}
rout2 vout2_s vout2 1k
xcmp vddl vss vout2 vmid strobe d db vbn rstob comparator
xdac vddl vss d phi2d phi1 selp selpb seln selnb rstob dl dacdrv
xbuf dl vss vss vddl vddl bit sky130_fd_sc_hd__buf_2
cbit bit 0 20f
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f

* estimated wire loads of the phase lines, as in copsig
cw_phi1 phi1 0 150f
cw_phi1b phi1b 0 150f
cw_phi1d phi1d 0 150f
cw_phi1db phi1db 0 150f
cw_phi2 phi2 0 150f
cw_phi2b phi2b 0 150f
cw_phi2d phi2d 0 150f
cw_phi2db phi2db 0 150f

* reltol 1e-4 with a 2 ns step limit puts the time points on the edges: the edge times agree with
* trtol = 1 and with a 1 ns limit within 0.02 ns, where the default tolerance at 0.25 ns was 0.13 ns off
.options klu reltol=1e-4
.control
tran 0.1n 9.0u 0 2n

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

* delayed phases at the ends of their edges, for the overlap
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
meas tran t2dlo when v(phi2d)=$&low fall=1 td=$&tskip
meas tran t2dbhi when v(phi2db)=$&high rise=1 td=$&tskip
meas tran t1dlo when v(phi1d)=$&low rise=1 td=$&tskip
meas tran t1dbhi when v(phi1db)=$&high fall=1 td=$&tskip
meas tran t1dlo_f when v(phi1d)=$&low fall=1 td=$&tskip
meas tran t1dbhi_r when v(phi1db)=$&high rise=1 td=$&tskip
meas tran t2dlo_r when v(phi2d)=$&low rise=1 td=$&t1f
meas tran t2dbhi_f when v(phi2db)=$&high fall=1 td=$&t1f

* strobe: the comparator must decide before phi1d returns the reference plates to vmid
meas tran tsr when v(strobe)=$&half rise=1 td=$&tskip

meas tran isup avg i(vsup) from=$&tstart to=$&tend

let gap_a = t1r - t2f
let gap_b = t2r - t1f
let gap_ns = 1e9 * (gap_a + gap_b - abs(gap_a - gap_b)) / 2
let del_1 = t1df - t1f
let del_2 = t2df - t2f
let delay_ns = 1e9 * (del_1 + del_2 - abs(del_1 - del_2)) / 2

* overlap: a delayed phase's switches conduct from 10% of vdd on its true line or 90% on its
* complement, so the phase ending must be past both before the next one reaches either
let end_a = (t2dlo + t2dbhi + abs(t2dlo - t2dbhi)) / 2
let start_a = (t1dlo + t1dbhi - abs(t1dlo - t1dbhi)) / 2
let end_b = (t1dlo_f + t1dbhi_r + abs(t1dlo_f - t1dbhi_r)) / 2
let start_b = (t2dlo_r + t2dbhi_f - abs(t2dlo_r - t2dbhi_f)) / 2
let over_a = end_a - start_a
let over_b = end_b - start_b
let over = (over_a + over_b + abs(over_a - over_b)) / 2
let delayed_gap_ns = -1e9 * over
let overlap_ns = 1e9 * (over + abs(over)) / 2
let clock_current_ua = -1e6 * isup
let strobe_lead_ns = 1e9 * (t1dr - tsr)

print gap_ns delay_ns overlap_ns delayed_gap_ns clock_current_ua strobe_lead_ns

* fifteen digits, because two accepted time points can lie within ten digits of each other
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata clockgen.txt v(rst) v(phi1) v(rsto)
rusage all
.endc
.end
