OTA2 stability in the second integrator, over vout2's range in both phases

.include $ROOT/cells/integrator2.spice

.param vg = 0.25
.param vcap = 1.125
.csparam vmid_cs = {vdd / 2}
.csparam vg_cs = {vg}

vsup vdd 0 {vdd}
vgnd vss 0 0

* integrator2 with its phase lines held, OTA2's output (amp) and Cf2's plate (net) apart.
* p1 = 1 holds phi1 and phi1d closed, p1 = 0 holds phi2 and phi2d closed with vrefp selected.
.subckt loop2 amp net sum2 vdd vss p1=1

* phase lines
vphi1 phi1 vss {p1 * vdd}
vphi1b phi1b vss {(1 - p1) * vdd}
vphi1d phi1d vss {p1 * vdd}
vphi1db phi1db vss {(1 - p1) * vdd}
vphi2 phi2 vss {(1 - p1) * vdd}
vphi2b phi2b vss {p1 * vdd}
vphi2d phi2d vss {(1 - p1) * vdd}
vphi2db phi2db vss {p1 * vdd}
vselp selp vss {(1 - p1) * vdd}
vselpb selpb vss {p1 * vdd}
vseln seln vss 0
vselnb selnb vss {vdd}
vrst rst vss 0
vrstb rstb vss {vdd}
vstrobe strobe vss {p1 * vdd}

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

* first integrator's output and summing node, with Cf1 and Cin2 in mos_array1
vvout1 vout1_src vss {vcap}
rvout1 vout1_src vout1 1k
vsum1 sum1_src vss {vg}
rsum1 sum1_src sum1 1k
xmos vout1 sum1 cin2_g cin2_ch vss mos_array1

* bias from the 5 uA reference
iref vss ibias 5u
rref ibias vss 10meg
xbias vdd vss ibias vbp vbpc vbn vbnc bias

xint vdd vss vout1 vcap vmid vrefp vrefn vg cin2_g cin2_ch amp net sum2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc integrator2

* comparator on vout2, with the modulator's wire load
xcmp vdd vss amp vmid strobe q qb vbn rstb comparator
cw_vout2 amp vss 80f
.ends loop2

* each phase twice: voltage injected in series (v copy), current into the OTA side (i copy)
xv_p1 ampv_p1 netv_p1 sumv_p1 vdd vss loop2 p1=1
xi_p1 ampi_p1 neti_p1 sumi_p1 vdd vss loop2 p1=1
xv_p2 ampv_p2 netv_p2 sumv_p2 vdd vss loop2 p1=0
xi_p2 ampi_p2 neti_p2 sumi_p2 vdd vss loop2 p1=0

vinjv_p1 netv_p1 ampv_p1 dc 0 ac 1
vinji_p1 neti_p1 ampi_p1 dc 0
iinji_p1 0 ampi_p1 dc 0 ac 1
vinjv_p2 netv_p2 ampv_p2 dc 0 ac 1
vinji_p2 neti_p2 ampi_p2 dc 0
iinji_p2 0 ampi_p2 dc 0 ac 1

* output level through a hold that is open at every analysed frequency
lholdv_p1 netv_p1 holdv_p1 1e12
vholdv_p1 holdv_p1 sumv_p1 0.5
lholdi_p1 neti_p1 holdi_p1 1e12
vholdi_p1 holdi_p1 sumi_p1 0.5
lholdv_p2 netv_p2 holdv_p2 1e12
vholdv_p2 holdv_p2 sumv_p2 0.5
lholdi_p2 neti_p2 holdi_p2 1e12
vholdi_p2 holdi_p2 sumi_p2 0.5

.save v(ampv_p1) v(netv_p1) i(vinji_p1) v(ampv_p2) v(netv_p2) i(vinji_p2)

.control
* vout2 from vmid - 0.15 V to vmid + 0.15 V in 25 mV steps, past the modulator runs' extremes
let vmid = vmid_cs
let step = 0
while step <= 12
  let hold = vmid - 0.15 + 0.025 * step - vg_cs
  alter vholdv_p1 dc = $&hold
  alter vholdi_p1 dc = $&hold
  alter vholdv_p2 dc = $&hold
  alter vholdi_p2 dc = $&hold
  op
  let level_p1 = v(ampv_p1)
  let level_p2 = v(ampv_p2)
  echo "vout2 at $&level_p1 V in phi1, $&level_p2 V in phi2"
  ac dec 40 1 1g

* loop gain from the two return ratios (Tian)
  foreach c p1 p2
    let tv = -v(ampv_$c) / v(netv_$c)
    let ti = -(1 + i(vinji_$c)) / i(vinji_$c)
    let t = (tv * ti - 1) / (2 + tv + ti)
    let t_db = db(t)
    let t_deg = 180 / pi * cph(t)
    meas ac ugf when t_db = 0
    meas ac ugf_deg find t_deg at = ugf
    let dc_db = t_db[0]
    * phase of T at 100 Hz, above the switches' leakage corner and below the dominant pole:
    * near 0 in negative feedback and near 180 when inverted
    meas ac lf_deg find t_deg at = 100
    let pm = 180 + ugf_deg
    let ugf_mhz = ugf / 1e6
    echo "case $c"
    echo "loop_gain_db = $&dc_db"
    echo "lf_phase_deg = $&lf_deg"
    echo "phase_margin_deg = $&pm"
    echo "unity_gain_mhz = $&ugf_mhz"
  end
  destroy all
  let step = step + 1
end
rusage all
.endc

.end
