v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=vbpc}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=vbnc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MTAIL W=76 L=2 nf=19 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=cs}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {19 vbp units, about 84 uA, leaves about 8 uA per output branch} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MINP W=780 L=1.5 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=cs}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=fa}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {1170 um2 each for flicker noise, moderate inversion, L=1.5 for output resistance; 40 fingers of 19.5 um, four segments of ten for ABBA over BAAB} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MINN W=780 L=1.5 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=cs}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=fb}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {matched to MINP, n-well on vdd} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MSINKA1 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=sa1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {three in series, each 35 vbn units, about 49 uA in 420 um2 for low flicker noise} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MSINKA2 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=sa2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=sa1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {series units keep the L=2 threshold of the vbn unit} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MSINKA3 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l21 lab=fa}
C {devices/lab_pin.sym} 400 260 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 440 290 0 1 {name=l23 lab=sa2}
C {devices/lab_pin.sym} 440 260 0 1 {name=l24 lab=vss}
T {series units keep the L=2 threshold of the vbn unit} 360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MSINKB1 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l25 lab=sb1}
C {devices/lab_pin.sym} 820 260 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 860 290 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l28 lab=vss}
T {matched to MSINKA1} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MSINKB2 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l29 lab=sb2}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l31 lab=sb1}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l32 lab=vss}
T {matched to MSINKA2} 1200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSINKB3 W=70 L=2 nf=35 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=fb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 20 550 0 1 {name=l35 lab=sb2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {matched to MSINKA3} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MCASNA W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l37 lab=mir}
C {devices/lab_pin.sym} 400 520 0 0 {name=l38 lab=vbnc}
C {devices/lab_pin.sym} 440 550 0 1 {name=l39 lab=fa}
C {devices/lab_pin.sym} 440 520 0 1 {name=l40 lab=vss}
T {about 8 uA below the vbnc diode density, keeps the sinks out of triode} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MCASNB W=20 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 820 520 0 0 {name=l42 lab=vbnc}
C {devices/lab_pin.sym} 860 550 0 1 {name=l43 lab=fb}
C {devices/lab_pin.sym} 860 520 0 1 {name=l44 lab=vss}
T {matched to MCASNA} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 520 0 0 {name=MTOPA W=60 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l46 lab=mir}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l47 lab=pa}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l48 lab=vdd}
T {regular vt so its vsg clears the mirror cascode, wide for headroom at 1.30 V out} 1200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MTOPB W=60 L=2 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=mir}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=pb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
T {matched to MTOPA} -60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=MCASPA W=100 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l53 lab=pa}
C {devices/lab_pin.sym} 400 780 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 440 810 0 1 {name=l55 lab=mir}
C {devices/lab_pin.sym} 440 780 0 1 {name=l56 lab=vdd}
T {wide for low vdsat at 1.30 V out and 1.62 V} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=MCASPB W=100 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l57 lab=pb}
C {devices/lab_pin.sym} 820 780 0 0 {name=l58 lab=vbpc}
C {devices/lab_pin.sym} 860 810 0 1 {name=l59 lab=out}
C {devices/lab_pin.sym} 860 780 0 1 {name=l60 lab=vdd}
T {matched to MCASPA} 780 840 0 0 0.2 0.2 {}
T {folded cascode, pmos input, input n-well on vdd so the body effect lifts cs and the pair keeps its vds at ff} -600 -700 0 0 0.3 0.3 {}
