* phases and reset of the first integrator through 100 ohm, timed as the clock generator makes
* them at tt (50% points). Clock edges are at tclk/2 + k tclk and tclk + k tclk. A phase falls
* 1.5 ns after its edge, the other phase rises 10 ns later, and each delayed phase falls 7 ns
* after its own. rst falls in the low half before cycle 1. tclk and vdd come from the deck.
.subckt core_clocks phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db rst rstb
vphi1_src phi1_s 0 pulse(0 {vdd} {tclk/2+10.5n} 2n 2n {tclk/2-12n} {tclk})
rphi1 phi1_s phi1 100
vphi1b_src phi1b_s 0 pulse({vdd} 0 {tclk/2+10.5n} 2n 2n {tclk/2-12n} {tclk})
rphi1b phi1b_s phi1b 100
vphi1d_src phi1d_s 0 pulse(0 {vdd} {tclk/2+10.5n} 2n 2n {tclk/2-5n} {tclk})
rphi1d phi1d_s phi1d 100
vphi1db_src phi1db_s 0 pulse({vdd} 0 {tclk/2+10.5n} 2n 2n {tclk/2-5n} {tclk})
rphi1db phi1db_s phi1db 100
vphi2_src phi2_s 0 pulse(0 {vdd} 10.5n 2n 2n {tclk/2-12n} {tclk})
rphi2 phi2_s phi2 100
vphi2b_src phi2b_s 0 pulse({vdd} 0 10.5n 2n 2n {tclk/2-12n} {tclk})
rphi2b phi2b_s phi2b 100
vphi2d_src phi2d_s 0 pulse(0 {vdd} 10.5n 2n 2n {tclk/2-5n} {tclk})
rphi2d phi2d_s phi2d 100
vphi2db_src phi2db_s 0 pulse({vdd} 0 10.5n 2n 2n {tclk/2-5n} {tclk})
rphi2db phi2db_s phi2db 100
vrst_src rst_s 0 pwl(0 {vdd} {2.25*tclk} {vdd} {2.25*tclk+2n} 0)
rrst rst_s rst 100
vrstb_src rstb_s 0 pwl(0 0 {2.25*tclk} 0 {2.25*tclk+2n} {vdd})
rrstb rstb_s rstb 100

* wire loads as in copsig
cw_phi1 phi1 0 150f
cw_phi1b phi1b 0 150f
cw_phi1d phi1d 0 150f
cw_phi1db phi1db 0 150f
cw_phi2 phi2 0 150f
cw_phi2b phi2b 0 150f
cw_phi2d phi2d 0 150f
cw_phi2db phi2db 0 150f
.ends core_clocks
