capacitor units: one cap_mim_m3_1 unit and one nfet_01v8_lvt gate unit, small-signal at 100 kHz

* The figures are the charge passed to the far plate per volt at the near
* plate, read as the current into a 0 V source on the far plate. For the MOS
* unit the far plate is the channel (drain and source) on the virtual ground,
* so the figure is the gate-to-channel capacitance that Cf1 and Cin2 use,
* without the gate-to-body part. The unit sizes are those of mim_array1,
* mim_array2 and mos_array1.

.param vg = 0.25
.param vgate = 1.125

* MIM unit, 7.2 x 7.2 um, bottom plate held at vg
vmim mim_t 0 dc {vg} ac 1
xmim mim_t mim_b sky130_fd_pr__cap_mim_m3_1 W=7.2 L=7.2 MF=1 m=1
vmim_far vg_m mim_b 0
vvg_m vg_m 0 {vg}

* MOS unit, W = 14 um in 2 fingers, L = 10 um, channel on vg, body on vss
vgate gate 0 dc {vgate} ac 1
xmos ch gate ch 0 sky130_fd_pr__nfet_01v8_lvt L=10 W=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 mult=1 m=1
vmos_far vg_c ch 0
vvg_c vg_c 0 {vg}

.control
* each figure is printed with its own analysis, whose vectors the next one hides
ac lin 1 100e3 100e3
let mim_unit_ff = -1e15 * imag(i(vmim_far)) / (2 * pi * 100e3)
* the MOS unit at vout1 = vcap (mid), 0.95 V (low) and 1.3 V (high)
let mos_mid_ff = -1e15 * imag(i(vmos_far)) / (2 * pi * 100e3)
print mim_unit_ff mos_mid_ff
alter vgate dc = 0.95
ac lin 1 100e3 100e3
let mos_low_ff = -1e15 * imag(i(vmos_far)) / (2 * pi * 100e3)
print mos_low_ff
alter vgate dc = 1.3
ac lin 1 100e3 100e3
let mos_high_ff = -1e15 * imag(i(vmos_far)) / (2 * pi * 100e3)
print mos_high_ff
rusage all
.endc
.end
