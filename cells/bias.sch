v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -600 -510 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -600 -480 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -600 -420 0 0 {name=p7 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {vbn unit, diode on ibias with no cascode, so the reference starts with the supply} -60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 0 0 0 {name=RVBN L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=vss}
T {separates the vbn pin from the reference node} 360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MPSINK1 W=6 L=2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l8 lab=ps1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 860 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l11 lab=vss}
T {three in series, each 3 vbn units, built like the OTA sinks so the tails track them} 780 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MPSINK2 W=6 L=2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l12 lab=ps2}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=ps1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l15 lab=vss}
T {series unit of the vbp sink} 1200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MPSINK3 W=6 L=2 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l16 lab=vbp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 lab=ps2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l19 lab=vss}
T {series unit of the vbp sink} -60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 260 0 0 {name=MPDIODE W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 440 290 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 440 260 0 1 {name=l23 lab=vdd}
T {vbp unit, about 4.4 uA} 360 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 260 0 0 {name=MNCSRC W=2 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 820 260 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 860 290 0 1 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 860 260 0 1 {name=l27 lab=vdd}
T {about 0.7 uA for the vbnc stack} 780 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 260 0 0 {name=MNCDIODE W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l28 lab=vbnc}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l29 lab=vbnc}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l30 lab=nb}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l31 lab=vss}
T {narrow, lifts vbnc so the sink stacks keep their vds} 1200 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNCBOT W=1 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l32 lab=nb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 lab=vbnc}
C {devices/lab_pin.sym} 20 550 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l35 lab=vss}
T {sets the folding-node level} -60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MPCSINK W=1 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l36 lab=vbpc}
C {devices/lab_pin.sym} 400 520 0 0 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 440 550 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 440 520 0 1 {name=l39 lab=vss}
T {about 0.9 uA for the vbpc stack} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MPCDIODE W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l40 lab=pt}
C {devices/lab_pin.sym} 820 520 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 860 550 0 1 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 860 520 0 1 {name=l43 lab=vdd}
T {cascode density at the stack current} 780 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=MPCTOP W=2 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l45 lab=vbpc}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l46 lab=pt}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l47 lab=vdd}
T {sets the mirror drain level below vdd} 1200 580 0 0 0.2 0.2 {}
T {mirrors ibias only, no loop, so no zero-current state} -600 -700 0 0 0.3 0.3 {}
