OTA1 stability in the first integrator, loop opened at the OTA1 output port
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

.param vg = 0.25
.param vcap = 1.125

vsup vsup 0 {vdd}

* one first integrator with its own supply, references and bias, opened between
* amp (OTA1 output port vout1) and net (Cf1 gate port cf1_g, and the rest of vout1).
* p1 = 1 holds phi1 and phi1d closed, p1 = 0 holds phi2 and phi2d closed with vrefp selected.
.subckt loop1 amp net hold sum1 vsup p1=1

rsup vsup vdd 0.5
vgnd vss 0 0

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

* the second integrator stays in reset, so that its summing node has a dc path;
* vout1 sees only Cin2 and its switches, which take no part in that reset
vrst2 rst2 vss {vdd}
vrst2b rst2b vss 0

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

xi1 vdd vss vin vmid vrefp vrefn vg vcap amp net sum1 cin2_g cin2_ch
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst rstb
+ vbp vbpc vbn vbnc integrator1
xi2 vdd vss net vcap vmid vrefp vrefn vg cin2_g cin2_ch vout2 vout2 sum2
+ phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db selp selpb seln selnb rst2 rst2b
+ vbp vbpc vbn vbnc integrator2

* dc hold from the Cf1 gate to the summing node, open at every analysed frequency
lhold net hold 1e12
.ends loop1

* each phase twice: voltage injected in series (v copy), current into the OTA side (i copy)
xv_p1 ampv_p1 netv_p1 holdv_p1 sumv_p1 vsup loop1 p1=1
xi_p1 ampi_p1 neti_p1 holdi_p1 sumi_p1 vsup loop1 p1=1
vinjv_p1 netv_p1 ampv_p1 dc 0 ac 1
vinji_p1 neti_p1 ampi_p1 dc 0
iinji_p1 0 ampi_p1 dc 0 ac 1

xv_p2 ampv_p2 netv_p2 holdv_p2 sumv_p2 vsup loop1 p1=0
xi_p2 ampi_p2 neti_p2 holdi_p2 sumi_p2 vsup loop1 p1=0
vinjv_p2 netv_p2 ampv_p2 dc 0 ac 1
vinji_p2 neti_p2 ampi_p2 dc 0
iinji_p2 0 ampi_p2 dc 0 ac 1

* output level less vg, set by the sweep below
vholdv_p1 holdv_p1 sumv_p1 0.85
vholdi_p1 holdi_p1 sumi_p1 0.85
vholdv_p2 holdv_p2 sumv_p2 0.85
vholdi_p2 holdi_p2 sumi_p2 0.85

.control
let tail_mv = 1e6
let top_mv = 1e6
let sink_mv = 1e6

* output levels over the first integrator's window, 0.95 to 1.30 V
foreach level 0.950 0.975 1.000 1.025 1.050 1.075 1.100 1.125 1.150 1.175 1.200 1.225 1.250 1.275 1.300
  let shift = $level - 0.25
  alter vholdv_p1 dc = $&shift
  alter vholdi_p1 dc = $&shift
  alter vholdv_p2 dc = $&shift
  alter vholdi_p2 dc = $&shift
  op

  * saturation margins, Vds - Vdsat, the least of both phases
  foreach c p1 p2
    let vdd_n = v(xv_{$c}.vdd)
    let tail = vdd_n - v(xv_{$c}.xi1.xota.cs) - abs(@m.xv_{$c}.xi1.xota.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let topa = vdd_n - v(xv_{$c}.xi1.xota.pa) - abs(@m.xv_{$c}.xi1.xota.xmtopa.msky130_fd_pr__pfet_01v8[vdsat])
    let topb = vdd_n - v(xv_{$c}.xi1.xota.pb) - abs(@m.xv_{$c}.xi1.xota.xmtopb.msky130_fd_pr__pfet_01v8[vdsat])
    * the lower two sinks of each stack run in triode, so each stack is taken as one long
    * device (its Vds against the bottom device's Vdsat) and by its top device alone
    let sinka = v(xv_{$c}.xi1.xota.fa) - abs(@m.xv_{$c}.xi1.xota.xmsinka1.msky130_fd_pr__nfet_01v8[vdsat])
    let sinka = min(sinka, v(xv_{$c}.xi1.xota.fa) - v(xv_{$c}.xi1.xota.sa2) - abs(@m.xv_{$c}.xi1.xota.xmsinka3.msky130_fd_pr__nfet_01v8[vdsat]))
    let sinkb = v(xv_{$c}.xi1.xota.fb) - abs(@m.xv_{$c}.xi1.xota.xmsinkb1.msky130_fd_pr__nfet_01v8[vdsat])
    let sinkb = min(sinkb, v(xv_{$c}.xi1.xota.fb) - v(xv_{$c}.xi1.xota.sb2) - abs(@m.xv_{$c}.xi1.xota.xmsinkb3.msky130_fd_pr__nfet_01v8[vdsat]))
    let tail_mv = min(tail_mv, 1000 * tail)
    let top_mv = min(top_mv, 1000 * min(topa, topb))
    let sink_mv = min(sink_mv, 1000 * min(sinka, sinkb))
  end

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
    echo "case $c at $level V"
    echo "loop_gain_db = $&dc_db"
    echo "lf_phase_deg = $&lf_deg"
    echo "phase_margin_deg = $&pm"
    echo "unity_gain_mhz = $&ugf_mhz"
  end
  destroy all
end

let mirror_mv = min(top_mv, sink_mv)
echo "tail_margin_mv = $&tail_mv"
echo "top_margin_mv = $&top_mv"
echo "sink_margin_mv = $&sink_mv"
echo "mirror_margin_mv = $&mirror_mv"
rusage all
.endc

.end
