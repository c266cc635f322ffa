OTA loop gain in the integrator feedback networks

.param vg = 0.25
.param vcap = 1.125

vsup vdd 0 {vdd}
vgnd vss 0 0
vvg vg 0 {vg}
vvmid vmid 0 {vdd/2}
vvcap vcap 0 {vcap}

* capacitor units: MOS gate W=14 L=10 nf=2 (Cf1, Cin2), MIM 11 x 11 um
.subckt mos_caps g ch b n=1
xm ch g ch b sky130_fd_pr__nfet_01v8_lvt W=14 L=10 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
+ nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult={n} m={n}
.ends
.subckt mim_caps top bot n=1
xc top bot sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF={n} m={n}
.ends

* OTA with its own bias block, 5 uA reference with 10 Mohm
.subckt ota_bias1 vdd vss vg sum out
iref vss ibias 5u
rref ibias vss 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias
rin vg inp 1k
xota vdd vss inp sum out vbp vbpc vbn vbnc ota1
.ends
.subckt ota_bias2 vdd vss vg sum out
iref vss ibias 5u
rref ibias vss 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias
rin vg inp 1k
xota vdd vss inp sum out vbp vbpc vbn vbnc ota2
.ends

* output level; open at every analysed frequency
.subckt dc_hold out sum vg level=0.9
lhold out hold 1e12
vhold hold sum {level - vg}
.ends

* integrator loops, opened between amp (OTA output) and net (feedback network)
.subckt int1_phi1 amp net vdd vss vg vmid vcap level=1.1
xd vdd vss vg sum amp ota_bias1
xcf1 net sum vss mos_caps n=40
xcin2 net vg vss mos_caps n=4
xh net sum vg dc_hold level={level}
.ends
.subckt int1_phi2 amp net vdd vss vg vmid vcap level=1.1
xd vdd vss vg sum amp ota_bias1
xcf1 net sum vss mos_caps n=40
xcs sum vmid mim_caps n=8
xcr1 sum vmid mim_caps n=10
xh net sum vg dc_hold level={level}
.ends

* in phi1 Cr2 and the Cin2 channels sit on vg, off the summing node
.subckt int2_phi1 amp net vdd vss vg vmid vcap level=0.9
xd vdd vss vg sum amp ota_bias2
xcf2 sum net mim_caps n=20
xload net vss mim_caps n=1
xh net sum vg dc_hold level={level}
.ends
.subckt int2_phi2 amp net vdd vss vg vmid vcap level=0.9
xd vdd vss vg sum amp ota_bias2
xcf2 sum net mim_caps n=20
xcr2 sum vmid mim_caps n=2
xcin2 vcap sum vss mos_caps n=4
xload net vss mim_caps n=1
xh net sum vg dc_hold level={level}
.ends

* each case twice: voltage injected in series (v copy), current into the OTA side (i copy)

* ota1 phi1 at 0.95
xv_o1p1lo ampv_o1p1lo netv_o1p1lo vdd vss vg vmid vcap int1_phi1 level={0.95}
xi_o1p1lo ampi_o1p1lo neti_o1p1lo vdd vss vg vmid vcap int1_phi1 level={0.95}
vinjv_o1p1lo netv_o1p1lo ampv_o1p1lo dc 0 ac 1
vinji_o1p1lo neti_o1p1lo ampi_o1p1lo dc 0
iinji_o1p1lo 0 ampi_o1p1lo dc 0 ac 1

* ota1 phi1 at 1.30
xv_o1p1hi ampv_o1p1hi netv_o1p1hi vdd vss vg vmid vcap int1_phi1 level={1.30}
xi_o1p1hi ampi_o1p1hi neti_o1p1hi vdd vss vg vmid vcap int1_phi1 level={1.30}
vinjv_o1p1hi netv_o1p1hi ampv_o1p1hi dc 0 ac 1
vinji_o1p1hi neti_o1p1hi ampi_o1p1hi dc 0
iinji_o1p1hi 0 ampi_o1p1hi dc 0 ac 1

* ota1 phi2 at 0.95
xv_o1p2lo ampv_o1p2lo netv_o1p2lo vdd vss vg vmid vcap int1_phi2 level={0.95}
xi_o1p2lo ampi_o1p2lo neti_o1p2lo vdd vss vg vmid vcap int1_phi2 level={0.95}
vinjv_o1p2lo netv_o1p2lo ampv_o1p2lo dc 0 ac 1
vinji_o1p2lo neti_o1p2lo ampi_o1p2lo dc 0
iinji_o1p2lo 0 ampi_o1p2lo dc 0 ac 1

* ota1 phi2 at 1.30
xv_o1p2hi ampv_o1p2hi netv_o1p2hi vdd vss vg vmid vcap int1_phi2 level={1.30}
xi_o1p2hi ampi_o1p2hi neti_o1p2hi vdd vss vg vmid vcap int1_phi2 level={1.30}
vinjv_o1p2hi netv_o1p2hi ampv_o1p2hi dc 0 ac 1
vinji_o1p2hi neti_o1p2hi ampi_o1p2hi dc 0
iinji_o1p2hi 0 ampi_o1p2hi dc 0 ac 1

* ota2 phi1 at 0.45
xv_o2p1lo ampv_o2p1lo netv_o2p1lo vdd vss vg vmid vcap int2_phi1 level={0.45}
xi_o2p1lo ampi_o2p1lo neti_o2p1lo vdd vss vg vmid vcap int2_phi1 level={0.45}
vinjv_o2p1lo netv_o2p1lo ampv_o2p1lo dc 0 ac 1
vinji_o2p1lo neti_o2p1lo ampi_o2p1lo dc 0
iinji_o2p1lo 0 ampi_o2p1lo dc 0 ac 1

* ota2 phi1 at vmid
xv_o2p1mid ampv_o2p1mid netv_o2p1mid vdd vss vg vmid vcap int2_phi1 level={vdd/2}
xi_o2p1mid ampi_o2p1mid neti_o2p1mid vdd vss vg vmid vcap int2_phi1 level={vdd/2}
vinjv_o2p1mid netv_o2p1mid ampv_o2p1mid dc 0 ac 1
vinji_o2p1mid neti_o2p1mid ampi_o2p1mid dc 0
iinji_o2p1mid 0 ampi_o2p1mid dc 0 ac 1

* ota2 phi1 at 1.17
xv_o2p1hi ampv_o2p1hi netv_o2p1hi vdd vss vg vmid vcap int2_phi1 level={1.17}
xi_o2p1hi ampi_o2p1hi neti_o2p1hi vdd vss vg vmid vcap int2_phi1 level={1.17}
vinjv_o2p1hi netv_o2p1hi ampv_o2p1hi dc 0 ac 1
vinji_o2p1hi neti_o2p1hi ampi_o2p1hi dc 0
iinji_o2p1hi 0 ampi_o2p1hi dc 0 ac 1

* ota2 phi2 at 0.45
xv_o2p2lo ampv_o2p2lo netv_o2p2lo vdd vss vg vmid vcap int2_phi2 level={0.45}
xi_o2p2lo ampi_o2p2lo neti_o2p2lo vdd vss vg vmid vcap int2_phi2 level={0.45}
vinjv_o2p2lo netv_o2p2lo ampv_o2p2lo dc 0 ac 1
vinji_o2p2lo neti_o2p2lo ampi_o2p2lo dc 0
iinji_o2p2lo 0 ampi_o2p2lo dc 0 ac 1

* ota2 phi2 at vmid
xv_o2p2mid ampv_o2p2mid netv_o2p2mid vdd vss vg vmid vcap int2_phi2 level={vdd/2}
xi_o2p2mid ampi_o2p2mid neti_o2p2mid vdd vss vg vmid vcap int2_phi2 level={vdd/2}
vinjv_o2p2mid netv_o2p2mid ampv_o2p2mid dc 0 ac 1
vinji_o2p2mid neti_o2p2mid ampi_o2p2mid dc 0
iinji_o2p2mid 0 ampi_o2p2mid dc 0 ac 1

* ota2 phi2 at 1.17
xv_o2p2hi ampv_o2p2hi netv_o2p2hi vdd vss vg vmid vcap int2_phi2 level={1.17}
xi_o2p2hi ampi_o2p2hi neti_o2p2hi vdd vss vg vmid vcap int2_phi2 level={1.17}
vinjv_o2p2hi netv_o2p2hi ampv_o2p2hi dc 0 ac 1
vinji_o2p2hi neti_o2p2hi ampi_o2p2hi dc 0
iinji_o2p2hi 0 ampi_o2p2hi dc 0 ac 1

.control

* tail of ota1 against its saturation voltage
op
let tail = v(vdd) - v(xv_o1p1lo.xd.xota.cs) - @m.xv_o1p1lo.xd.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_mv = 1000 * tail
echo "tail_margin_mv = $&tail_mv"
let tail = v(vdd) - v(xv_o1p1hi.xd.xota.cs) - @m.xv_o1p1hi.xd.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_mv = 1000 * tail
echo "tail_margin_mv = $&tail_mv"
let tail = v(vdd) - v(xv_o1p2lo.xd.xota.cs) - @m.xv_o1p2lo.xd.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_mv = 1000 * tail
echo "tail_margin_mv = $&tail_mv"
let tail = v(vdd) - v(xv_o1p2hi.xd.xota.cs) - @m.xv_o1p2hi.xd.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_mv = 1000 * tail
echo "tail_margin_mv = $&tail_mv"

ac dec 40 1 1g

* loop gain from the two return ratios (Tian)
foreach c o1p1lo o1p1hi o1p2lo o1p2hi o2p1lo o2p1mid o2p1hi o2p2lo o2p2mid o2p2hi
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
.endc

.end
