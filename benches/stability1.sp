OTA1 stability in the first integrator's switch and capacitor networks

.param vg = 0.25
.param vcap = 1.125

vsup vdd 0 {vdd}
vgnd vss 0 0

* one copy of the first integrator, opened between amp (OTA output) and net (the rest of vout1).
* p1 = 1 holds phi1 closed, p1 = 0 holds phi2 closed with vrefp selected.
.subckt loop1 amp net vdd vss p1=1 level=1.1

* phase lines
vphi1 phi1 vss {p1 * vdd}
vphi1b phi1b vss {(1 - p1) * vdd}
vphi2 phi2 vss {(1 - p1) * vdd}
vphi2b phi2b vss {p1 * vdd}
vselp selp vss {(1 - p1) * vdd}
vselpb selpb vss {p1 * vdd}
vseln seln vss 0
vselnb selnb vss {vdd}
vrst rst vss 0
vrstb rstb vss {vdd}

* reference levels, each through 1 kohm
vvg vg_src vss {vg}
rvg vg_src vg 1k
vvmid vmid_src vss {vdd / 2}
rvmid vmid_src vmid 1k
vvrefp vrefp_src vss {vdd / 2 + 0.5}
rvrefp vrefp_src vrefp 1k
vvrefn vrefn_src vss {vdd / 2 - 0.5}
rvrefn vrefn_src vrefn 1k
vvcap vcap_src vss {vcap}
rvcap vcap_src vcap 1k
vvin vin_src vss {vdd / 2}
rvin vin_src vin 1k

* bias from the 5 uA reference
iref vss ibias 5u
rref ibias vss 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias

* first integrator
xota vdd vss vg sum1 amp vbp vbpc vbn vbnc ota1
xmos net sum1 cin2_g cin2_ch vss mos_array1
xmim rp1 csb rp1 crb vss mim_array1
xscs_in vin csb phi1 phi1b vdd vss tg_l
xscs_mid vmid csb phi2 phi2b vdd vss tg_l
xscr_mid vmid crb phi1 phi1b vdd vss tg_l
xscr_p vrefp crb selp selpb vdd vss tg_l
xscr_n vrefn crb seln selnb vdd vss tg_l
xsrp_vg vg rp1 phi1 phi1b vdd vss tg_m
xsrp_sum rp1 sum1 phi2 phi2b vdd vss tg_m
xsrst_out vcap net rst rstb vdd vss tg_m
xsrst_sum vg sum1 rst rstb vdd vss tg_s
cw_sum1 sum1 vss 120f
cw_vout1 net vss 200f
cw_rp1 rp1 vss 60f
cw_csb csb vss 40f
cw_crb crb vss 40f

* Cin2 switches of the second integrator, with its summing node held at vg
xsg_in net cin2_g phi1 phi1b vdd vss tg_l
xsg_cap vcap cin2_g phi2 phi2b vdd vss tg_l
xsrp2_vg vg cin2_ch phi1 phi1b vdd vss tg_m
xsrp2_sum cin2_ch sum2 phi2 phi2b vdd vss tg_m
vsum2 sum2 vss {vg}
cw_cin2_g cin2_g vss 80f
cw_cin2_ch cin2_ch vss 60f

* output level, open at every analysed frequency
lhold net hold 1e12
vhold hold sum1 {level - vg}
.ends loop1

* each case twice: voltage injected in series (v copy), current into the OTA side (i copy)
xv_p1lo ampv_p1lo netv_p1lo vdd vss loop1 p1=1 level=0.95
xi_p1lo ampi_p1lo neti_p1lo vdd vss loop1 p1=1 level=0.95
vinjv_p1lo netv_p1lo ampv_p1lo dc 0 ac 1
vinji_p1lo neti_p1lo ampi_p1lo dc 0
iinji_p1lo 0 ampi_p1lo dc 0 ac 1

xv_p1hi ampv_p1hi netv_p1hi vdd vss loop1 p1=1 level=1.30
xi_p1hi ampi_p1hi neti_p1hi vdd vss loop1 p1=1 level=1.30
vinjv_p1hi netv_p1hi ampv_p1hi dc 0 ac 1
vinji_p1hi neti_p1hi ampi_p1hi dc 0
iinji_p1hi 0 ampi_p1hi dc 0 ac 1

xv_p2lo ampv_p2lo netv_p2lo vdd vss loop1 p1=0 level=0.95
xi_p2lo ampi_p2lo neti_p2lo vdd vss loop1 p1=0 level=0.95
vinjv_p2lo netv_p2lo ampv_p2lo dc 0 ac 1
vinji_p2lo neti_p2lo ampi_p2lo dc 0
iinji_p2lo 0 ampi_p2lo dc 0 ac 1

xv_p2hi ampv_p2hi netv_p2hi vdd vss loop1 p1=0 level=1.30
xi_p2hi ampi_p2hi neti_p2hi vdd vss loop1 p1=0 level=1.30
vinjv_p2hi netv_p2hi ampv_p2hi dc 0 ac 1
vinji_p2hi neti_p2hi ampi_p2hi dc 0
iinji_p2hi 0 ampi_p2hi dc 0 ac 1

.control
op

* tail saturation margin at the highest output in phi2
let vsd = v(vdd) - v(xv_p2hi.xota.cs)
let vdsat = abs(@m.xv_p2hi.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_mv = 1000 * (vsd - vdsat)
echo "tail_margin_mv = $&tail_mv"

ac dec 40 1 1g

* loop gain from the two return ratios (Tian)
foreach c p1lo p1hi p2lo p2hi
  let tv = -v(ampv_$c) / v(netv_$c)
  let ti = -(1 + i(vinji_$c)) / i(vinji_$c)
  let t = (tv * ti - 1) / (2 + tv + ti)
  let t_db = db(t)
  let t_deg = 180 / pi * cph(t)
  meas ac ugf when t_db = 0
  meas ac ugf_deg find t_deg at = ugf
  let dc_db = t_db[0]
  let pm = 180 + ugf_deg
  let ugf_mhz = ugf / 1e6
  echo "case $c"
  echo "loop_gain_db = $&dc_db"
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf_mhz"
end
rusage all
.endc

.end
