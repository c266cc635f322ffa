latch hold testbench: dacdrv latch with phi1 low, the comparator with the strobe high and low, inputs moving

.param vmid = {vdd/2}
.param swing = 0.75

* the upsets of the latched comparator in copsig, from the modulator bench at xin = 0.6 (signoff sim):
* vout2 moved by up to 56.1 mV (ss_cold) and 50.9 mV (ff_hot) while the strobe was high, and phi1d's
* rise kicked vmid by up to 345 mV down and 230 mV up (ss_cold) and 359 mV down and 349 mV up (ff_hot),
* recovering to within 10 mV after at most 25 ns (ss_cold) and 10 ns (ff_hot)
.param reversal = 0.06
.param overdrive = 0.01
.param kick = 0.36
.param kick_length = 25n

vsup vdd 0 {vdd}
vgnd vss 0 0

* reset for the first 30 ns, then released
vrstb rstb_s 0 pwl(0 0 30n 0 32n {vdd})
rrstb rstb_s rstb 100

* references and bias through their source impedances
vrp_src vrp_s 0 {vmid + 0.5}
rrp vrp_s vrefp 1k
vrn_src vrn_s 0 {vmid - 0.5}
rrn vrn_s vrefn 1k
iref 0 ibias 5u
rref ibias 0 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias

* dacdrv: dl taken high in the first phi1 pulse and low in the second, with d toggling
* every 100 ns in between while phi1 is low and phi2d is high
vd d_s 0 pulse(0 {vdd} 50n 2n 2n 98n 200n)
rd d_s d 100
vphi1 phi1_s 0 pwl(0 0 70n 0 72n {vdd} 130n {vdd} 132n 0 1170n 0 1172n {vdd} 1230n {vdd} 1232n 0)
rphi1 phi1_s phi1 100
vphi2d phi2d_s 0 pwl(0 0 150n 0 152n {vdd} 1140n {vdd} 1142n 0 1250n 0 1252n {vdd} 2200n {vdd} 2202n 0)
rphi2d phi2d_s phi2d 100

xdac vdd vss d phi2d phi1 selp selpb seln selnb rstb dl dacdrv
xbuf dl vss vss vdd vdd bit sky130_fd_sc_hd__buf_2
cbit bit 0 20f

* reference switches of both integrators, with the select wire loads
xscr1_p vrefp vrefp selp selpb vdd vss tg_l
xscr1_n vrefn vrefn seln selnb vdd vss tg_l
xscr2_p vrefp vrefp selp selpb vdd vss tg_m
xscr2_n vrefn vrefn seln selnb vdd vss tg_m
cw_selp selp 0 80f
cw_selpb selpb 0 80f
cw_seln seln 0 80f
cw_selnb selnb 0 80f

* comparator strobe high for 980 ns from 50 ns and from 1160 ns, as copsig holds it through phi1
vstrobe strobe_s 0 pwl(0 0 50n 0 52n {vdd} 1030n {vdd} 1032n 0 1160n 0 1162n {vdd} 2140n {vdd} 2142n 0)
rstrobe strobe_s strobe 100

* q decided high on the first strobe and low on the second, each by the overdrive. 15 ns after each
* rise, after the decision as phi1d's rise comes after the strobe's in copsig (14 ns at ss_cold), the
* input reverses by the largest step of vout2 and vmid is kicked against the decision for
* kick_length. While the strobe is low the input steps between vmid - swing and vmid + swing.
vinp inp_s 0 pwl(0 {vmid+overdrive} 65n {vmid+overdrive} 67n {vmid+overdrive-reversal}
+ 1045n {vmid+overdrive-reversal} 1047n {vmid+swing} 1085n {vmid+swing} 1087n {vmid-swing}
+ 1125n {vmid-swing} 1127n {vmid-overdrive} 1175n {vmid-overdrive} 1177n {vmid-overdrive+reversal}
+ 2160n {vmid-overdrive+reversal} 2162n {vmid+swing} 2200n {vmid+swing} 2202n {vmid-swing}
+ 2240n {vmid-swing} 2242n {vmid+swing})
rinp inp_s inp 100
vmid_src vmid_s 0 pwl(0 {vmid} 65n {vmid} 65.5n {vmid+kick} {65n+kick_length} {vmid+kick}
+ {65.5n+kick_length} {vmid} 1175n {vmid} 1175.5n {vmid-kick} {1175n+kick_length} {vmid-kick}
+ {1175.5n+kick_length} {vmid})
rmid vmid_s vmid 1k

xcmp vdd vss inp vmid strobe q qb vbn rstb comparator

* q's next stage as in copsig, a second dacdrv with the output buffer on its latch
xdac_q vdd vss q phi2d phi1 selp_q selpb_q seln_q selnb_q rstb dl_q dacdrv
xbuf_q dl_q vss vss vdd vdd bit_q sky130_fd_sc_hd__buf_2
cbit_q bit_q 0 20f
cw_selp_q selp_q 0 80f
cw_selpb_q selpb_q 0 80f
cw_seln_q seln_q 0 80f
cw_selnb_q selnb_q 0 80f

.save v(phi1) v(strobe) v(dl) v(xdac.dlb) v(xdac.xlat.a_560_47#) v(xdac.xlat.a_711_307#)
+ v(xcmp.outa) v(xcmp.outb) v(xcmp.setn) v(xcmp.resn) v(q) v(qb)
.options klu reltol=1e-4
.control
tran 0.1n 2.3u 0 0.5n
* fifteen digits, because two accepted time points can lie within ten digits of each other
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata latches.txt v(phi1) v(strobe) v(dl) v(xdac.dlb) v(xdac.xlat.a_560_47#) v(xdac.xlat.a_711_307#) v(xcmp.outa) v(xcmp.outb) v(xcmp.setn) v(xcmp.resn) v(q) v(qb)
rusage all
.endc
.end
